# Duty sweep results

`make duty-sweep` runs the cases that sign-off leaves out (benches/duty/README.md). Each run is recorded here with its corner, its cases and the state of the circuits.

## tt, case in50 only

One run of `DUTY_CASES=in50 make duty-sweep DUTY_CORNER=tt` on the schematic, with the edge-carried restorer (one-shot of three coarse delays, local reset in dcc_outff, REF and REFB held low in generation) and the sequencer with two-flop synchronisers and the toggle counter. The case asks for slow, which the sweep has not yet run.

| Figure | Value |
|---|---|
| duty_error_in50_pts | 1.924 |
| duty at code 5 and code 11, % | 29.33 and 67.02 |
| ready_in50_ns | 336.07 |
| set_width_min_in50_ps, set_width_max_in50_ps | 288.5, 290.7 |
| reset_width_min_in50_ps, reset_width_max_in50_ps | 285.6, 287.7 |
| trim_code_in50, period_steps_in50, offset_half_steps_in50 | 0, 56, -3 |
| cal_fail_in50 | 0 |
| cpu_s | 2225.8 |

At code 5 the set line fell 78 ps before the reset edge, and at code 11 the reset line fell 112 ps before the next set edge, so neither line overlapped the other's next edge at tt. Both codes read about 2 points low. The offset check ended at E = -3, the end of its reach, which takes 1.5 fine steps (about 33 ps, 2.7 points) off every code, while the reset path measured only about 12 ps longer than its setting at code 5. Its five steps put the reset edge 28, 19 and 8 ps after the next set edge, then 11 ps and 22 ps before it. The cal flop read 0 with the reset 11 ps ahead. The sign-off case (30 % input, same corner, the same edges within 0.3 ps) read 1 there and ended at E = -2, so the check's result turns on a margin of about 11 ps, and half a step (about 0.9 points) of every code with it.

## tt, the four forced trim codes

One run of `DUTY_CASES="trim0 trim1 trim2 trim3" make duty-sweep DUTY_CORNER=tt DUTY_JOBS=2` at commit 1f92956, on the schematic, 30 % input, codes 5, 8 and 11. It ran beside the CI run of the same commit, so its CPU figures are those of a loaded machine.

| Trim | Period, fine steps | Correction, half steps | Code 5, % | Code 8, % | Code 11, % | Worst error, points | Ready, ns | CPU, s |
|---|---|---|---|---|---|---|---|---|
| 0 | 56 | -2 | 30.15 | 49.56 | 67.87 | 1.10 | 320 | 2206 |
| 1 | 46 | -1 | 29.88 | 50.14 | 68.03 | 1.37 | 320 | 2205 |
| 2 | 40 | -2 | 28.70 | 49.25 | 66.62 | 2.55 | 336 | about 2200 |
| 3 | 34 | 0 | 31.74 | 50.07 | 66.47 | 2.28 | 272 | 1810 |

Every trim code holds the 4-point row at tt. The error grows with the trim, since the fine step grows with it (a period of 34 fine steps at trim 3 against 56 at trim 0), so the half step of the correction weighs more. Detection at a 70 % input (in70_detect) has not run yet.

## One-cycle tests: slow case in50, tt case in70_detect

Two runs of benches/duty/run.sh with DUTY_SWEEP=1, one case each, made as `make duty-sweep` makes them (`DUTY_CASES=in50 make duty-sweep DUTY_CORNER=slow` and `DUTY_CASES=in70_detect make duty-sweep DUTY_CORNER=tt`), on the schematic at commit 1b072f9, with the sequencer's one-cycle tests and the path correction folded into the period (doc/notes/duty-path-correction.md). Other simulations shared the machine.

| Figure | in50 at slow | in70_detect at tt |
|---|---|---|
| duty error, points | 2.15 | 1.70 |
| ready, ns | 160.1 | 176.1 |
| trim, P, C (quarter steps) | 0, 40, -5 | 0, 56, -7 |
| set width, ps | 388.1 to 389.3 | 287.8 to 290.2 |
| reset width, ps | 390.5 to 394.9 | 285.1 to 295.6 |
| CPU, s | 438.5 | 674.8 |

At slow, codes 5 and 11 read 30.80 and 66.60 %. The set line's pulse is 389 ps wide there, wider than the one-shot's 375 ps, and at code 5 it is still high when the reset edge arrives (about 385 ps after the set edge). The output flop's reset clears its set stage, so the duty is right, but the window that the case is meant to check is missed by about 4 ps at the set line. At code 11 the reset line falls about 27 ps before the next set edge.

Detection at a 70 % input read P = 56, one step more than at a 30 % input in the sign-off case (P = 55), and the check read C = -7 against -3. Both give 4P + 2 + C = 219 quarter steps, so every code reads within 0.01 points of the sign-off case's 70 % pass. The 70 % codes of the sign-off case, which reuse the detection made at 30 %, thus stand for detection at 70 %.

## tt, the four forced trim codes with one-cycle tests

One run of `DUTY_CASES="trim0 trim1 trim2 trim3" make duty-sweep DUTY_CORNER=tt DUTY_JOBS=1` (made by hand in the same way), with the sequencer and bench of commit 1b072f9 and the circuits before commit ce7f417, on the schematic, 30 % input, codes 5, 8 and 11, with other simulations on the machine.

| Trim | P, fine steps | C, quarter steps | Code 5, % | Code 8, % | Code 11, % | Worst error, points | Ready, ns | CPU, s |
|---|---|---|---|---|---|---|---|---|
| 0 | 55 | -3 | 31.04 | 49.56 | 67.04 | 1.71 | 160 | 488 |
| 1 | 46 | -3 | 30.99 | 50.14 | 68.03 | 0.72 | 160 | 481 |
| 2 | 40 | -5 | 30.98 | 49.25 | 66.62 | 2.13 | 176 | 497 |
| 3 | 34 | 1 | 31.74 | 50.07 | 67.93 | 0.82 | 144 | 440 |

Against the two-cycle run above, the worst error fell at trim codes 1 to 3 (1.37, 2.55 and 2.28 points before) and rose at trim 0 (1.10 before), where detection now reads P = 55 rather than 56 (doc/notes/duty-path-correction.md).
