# Time step of the duty bench

## What was checked

The duty bench must run at a largest time step whose detector decisions agree within 1 ps with a run at half that step. A 20 ps step had moved tap 14 by 13.8 ps and `rst` by 19 ps against 10 ps, so 10 ps was compared with 5 ps.

## Runs

Four hand runs of the duty deck at tt, 30 % input, trim searched, one ngspice thread each, on the schematic. Each ran 180 ns, which holds the trim test, the coarse test at quarter 3 (taps 12 to 15, tap 14 on MUX1 output 2), both fine tests, the five offset checks and one generation cycle with ready high. The circuits and the sequencer were those of commit 21ad568 (one test a cycle, pulse-carried paths). The line, the muxes and the detectors are the same in the edge-carried restorer. Every run found trim 0, P = 55 and E = 3, so the controls switched at the same times in all four.

Crossings of vdd/2 were paired in order on each node from 3 ns on, after the supply ramp. A decision's margin is the detector clock's rising edge less the data's last rising edge before it.

| Run | Largest step | xtrtol | Time points | Iterations | CPU, s | CPU a simulated ns, s |
|---|---|---|---|---|---|---|
| s5 | 5 ps | 7 | 36185 | 132763 | 1578.5 | 8.77 |
| x1s5 | 5 ps | 1 | 36185 | 132763 | 1536.5 | 8.54 |
| s10 | 10 ps | 7 | 18185 | 75378 | 941.0 | 5.23 |
| x1s10 | 10 ps | 1 | 18215 | 75474 | 914.1 | 5.08 |

At these steps the cap alone sets the time points. x1s5 gave exactly the time points and edges of s5, and x1s10 was within 0.3 ps of s10. The xtrtol of 7 that the bench uses (doc/notes/dcc-xspice-trtol.md) therefore costs nothing in accuracy, and s5 serves as the reference.

## Result

Edges of s10 against s5, later positive, in ps:

| Node | Rising, mean | Rising, worst | Falling, mean | Falling, worst |
|---|---|---|---|---|
| REF | +0.49 | +0.52 | +0.36 | +0.39 |
| tap 14 | +3.68 | +3.87 | +4.50 | +11.00 |
| MUX1 output 2, buffered (cku2) | +3.60 | +4.51 | +5.13 | +6.59 |
| REFB after the MUX1 replica, buffered (rcrs) | +1.17 | +1.26 | +2.16 | +2.57 |
| tap 15, buffered (ck15) | +4.00 | +7.97 | +4.79 | +5.39 |
| REFB after the MUX0 replica, buffered (rcpi) | +0.80 | +0.93 | +1.46 | +1.67 |
| set | +1.86 | +1.94 | +1.48 | +1.51 |
| rst | +3.96 | +4.71 | +3.45 | +4.38 |

Decision margins of s10 against s5:

| Detector | Clock, data | Mean shift, ps | Worst shift, ps |
|---|---|---|---|
| crs2 | cku2, rcrs | +2.42 | +3.32 |
| cpi3 | ck15, rcpi | +3.19 | +7.18 |
| fine | rst, set | +2.11 | +2.93 |

The 10 ps run misses the 1 ps criterion. Its line cells are each about 0.3 ps slow, so tap 14 and `rst` arrive about 4 ps late and the paths through the line gain 2 to 3 ps on their replicas. One decision differs. In the offset check, the crs2 flop reads tap 14 against the pulse on the replica path with the data 5.3 ps ahead in s5 and 8.3 ps ahead in s10, inside the flop's 6 ps decision window, and at 76.5 ns it changed state in s10 alone. The sequencer does not use crs2 in that state, so the settings stayed equal.

The error falls about as the square of the step (13.8 ps at tap 14 from 20 to 10 ps, 3.7 ps from 10 to 5 ps), so s5 itself lies about 1.2 ps from the converged edge at tap 14. For the duty, the `set` and `rst` edges of s10 move by 1.9 and 4.0 ps, about 2 ps apart, which is 0.17 points at 800 MHz against the 4-point row.

## Decision

The bench runs at 10 ps with xtrtol 7, and the miss stands. The sign-off case ran 577 ns at tt in 3337 s of CPU at 10 ps (58181 time points), and at 5 ps it would take about 1.7 times as long, about 95 minutes a corner. The 3-hour CPU budget of the sign-off run cannot hold that. A decision with less than about 3 ps of margin at tt may read differently in the bench than in a converged run.

## Slow and fast, one-cycle tests

The sign-off case was run again at slow and at fast with a 5 ps step (DUTY_STEP=5p, by hand as `make duty-sweep` runs its cases, with the corner's header and netlist from signoff), and compared with the sign-off runs at 10 ps of the same corners. Both pairs used the sequencer and bench of commit 1b072f9 and the circuits before commit ce7f417, on the schematic, with other simulations on the machine.

| Corner | Step | Trim, P, C | duty_error_pts | Largest duty change of a code window, points | CPU, s |
|---|---|---|---|---|---|
| slow | 10 ps | 0, 40, -5 | 2.218 | | 942 |
| slow | 5 ps | 0, 40, -5 | 2.288 | 0.077 | 1518 |
| fast | 10 ps | 2, 52, 1 | 0.899 | | 1024 |
| fast | 5 ps | 2, 52, 1 | 1.001 | 0.152 | 1709 |

Every detection and check took the same decisions at both steps, and each code's duty at 5 ps is 0.03 to 0.15 points (0.4 to 1.9 ps) lower than at 10 ps. Only the duty was compared, not the detector margins of the tt runs above, so the 1 ps criterion on the decisions is not shown at slow and fast. The 10 ps step reads the duty up to 0.15 points high, which is small against the 4-point row.
