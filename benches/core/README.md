# Timing core bench

Bench `core` of signoff/timing_core.toml judges the restorer's timing core `dcc_core` alone: the one-shot, the fine line, the matching line and the output flop. The core is cut after MUX2 and after its replica, so the bench drives each line input through a dcc_mux4 of its own, both with input 0 selected and the other inputs grounded, as MUX2's replica is wired in generation. A bench source feeds each mux through 50 ohm and 20 fF, the same route as the word clock's. The reset line's rising edge comes code × 1.25 ns / 16 after the set line's, so that with both lines alike the output duty must be code × 6.25 %. The fine loads and the half step are off, the output flop's data (oen) is high, and the trim is set by the case.

The word clock is the clipped sine of bench duty (800 MHz, 60 ps edges) behind 50 ohm and 20 fF. It drives a dcc_buf (the restorer's xbin), whose output `ck` clocks the core's one-shot and a dcc_div2 with det low. The pulse is loaded by the two dcc_mux2 of MUX0 and its replica in generation and by 6 fF, `set` and `rst` each by one dcc_tspc (the fine detector and the offset sampler) and 2 fF, and `out` (net `wclk`) by a dcc_count, 20 fF and a sg13g2_buf_4, as in dcc_restorer and bench duty. These drivers and loads are the bench's own: run.sh includes their schematic files from circuits/ beside signoff's netlist, which holds the core alone, so that the row judges the drawn core and no undrawn cell. Both supplies ramp from 0 V in 0.5 ns.

The line sources must carry pulses as wide as the one-shot's own at that corner, trim and input duty. Each case therefore runs benches/core/core.sp twice. The first run (5 ns) holds the line sources low and reads the mean width of `pulse` at vdd/2 from 1.4 ns on. The second run gives both sources that width, with tanh edges of 60 ps from 10 to 90 %, and steps the code from 5 to 11. It reads the one-shot's width again in every code window and fails if it differs from the first run's by 2 ps or more.

The set line's first edge comes 150 ps after the word clock's second rising edge. Each code holds for four periods and changes 200 ps after a set edge, where every code's reset pulse is low, so no runt is made when the delay jumps. The lines are read from one period after each change to the next change. The output is read by `lapel_measure duty` at vdd/2 from 1.9 periods after the change to 1.1 periods after the next, because the extracted core at slow takes more than a period from the set source to the output (doc/notes/core-output-window.md). That window holds two or three whole output periods of the code for any path from 325 to 2575 ps.

Each corner runs a 30 % and a 70 % input at each trim code that puts one period within coarse cells 10 to 15 there, since the trim search can select no other: codes 0 and 2 at tt, code 0 at slow, and codes 0 and 3 at fast. At tt codes 3 and up, and at slow codes 1 and up, leave the period under ten coarse cells (benches/duty/README.md gives tau_c by trim code).

| Case | Input duty | Trim | Codes |
|---|---|---|---|
| in30_trimN | 30 % | the corner's codes | 5 to 11 |
| in70_trimN | 70 % | the corner's codes | 5 to 11 |

## Figures

| Figure | Meaning |
|---|---|
| duty_error_pts | worst of abs(duty - code × 6.25) over every whole output period of the corner's cases and seven codes, in percentage points (row core_duty) |
| duty_spread_pts | largest difference between two periods' duty within one code window |
| error_CASE_codeN_pts | mean duty over the window - N × 6.25 for one case and code, signed |
| oneshot_width_CASE_ps | the one-shot's width from the first run |
| set_width_min_CASE_ps, set_width_max_CASE_ps | least and largest of the mean widths at `set` over the code windows |
| reset_width_min_CASE_ps, reset_width_max_CASE_ps | the same at `rst` |
| cpu_s, run_s | CPU time of the ngspice runs (two a case), and the bench's wall time |

The bench fails with a message when ngspice exits non-zero or logs an error, when a run ends early, when a window holds fewer than two whole periods at `wclk`, `set`, `rst` or `pulse`, when any of them has a mean period outside 1200 to 1300 ps (a missing or an extra edge), when the one-shot's width is outside 100 to 600 ps, and when the two runs disagree on it. CORE_JOBS runs that many cases side by side (one by default).

## Results

Schematic, `signoff sim signoff/timing_core.toml core --corner CORNER --schematic -j 1` at commit 3987b96. Signed duty error in points by code, each the mean over its window:

| Corner | Case | 5 | 6 | 7 | 8 | 9 | 10 | 11 |
|---|---|---|---|---|---|---|---|---|
| tt | in30_trim0 | -0.18 | -0.09 | -0.09 | -0.15 | -0.29 | -0.54 | -0.99 |
| tt | in70_trim0 | -0.18 | -0.08 | -0.09 | -0.15 | -0.29 | -0.54 | -0.98 |
| tt | in30_trim3 | -0.35 | -0.33 | -0.25 | -0.33 | -0.54 | -0.94 | -1.13 |
| tt | in70_trim3 | -0.34 | -0.35 | -0.31 | -0.38 | -0.62 | -1.07 | -1.16 |
| slow | in30_trim0 | -0.72 | -0.74 | -0.78 | -0.94 | -1.29 | -1.78 | -1.93 |
| slow | in70_trim0 | -0.69 | -0.83 | -0.91 | -1.09 | -1.49 | -1.85 | -1.96 |
| slow | in30_trim3 | -0.70 | -0.98 | -1.14 | -1.37 | -1.78 | -1.90 | -2.06 |
| slow | in70_trim3 | -0.70 | -0.98 | -1.14 | -1.37 | -1.78 | -1.90 | -2.06 |
| fast | in30_trim0 | -0.03 | -0.03 | -0.05 | -0.06 | -0.07 | -0.10 | -0.22 |
| fast | in70_trim0 | -0.03 | -0.03 | -0.05 | -0.06 | -0.07 | -0.10 | -0.22 |
| fast | in30_trim3 | -0.17 | -0.09 | -0.08 | -0.10 | -0.14 | -0.27 | -0.54 |
| fast | in70_trim3 | -0.17 | -0.09 | -0.08 | -0.10 | -0.14 | -0.27 | -0.54 |

| Figure | tt | slow | fast |
|---|---|---|---|
| duty_error_pts | 1.164 | 2.065 | 0.547 |
| duty_spread_pts | 0.011 | 0.022 | 0.007 |
| one-shot width at 30 % and 70 %, trim 0, ps | 262.4, 260.4 | 318.2, 356.3 | 191.1, 191.2 |
| one-shot width at 30 % and 70 %, trim 3, ps | 349.7, 370.5 | 372.7, 372.8 | 298.2, 297.0 |
| widths at `set` and `rst`, least to largest, ps | 275.9 to 370.9 | 340.9 to 406.9 | 190.1 to 275.3 |
| CPU, s | 227.8 | 211.6 | 208.1 |

The runs went two at a time with other simulations on the machine. Each case took 5 to 10 s for its first run and 40 to 53 s for its second. The same cases at commit 6a8abd6, whose output window still held the first period after each code change, read within 0.016 points of these and took 186 to 191 s a corner.

The crossings in each case's second run show where the error comes from. The two lines agree within 3.5 ps at every case and code. The output flop's set-to-output delay exceeds its reset-to-output delay by 0 to 15 ps at tt, 6 to 25 ps at slow and 0 to 8 ps at fast, and the excess grows towards the high codes, where the set edge follows the reset edge more closely. At slow, trim 0, 30 % it is 8.1 ps at code 5 (295.2 against 287.1 ps) and 22.7 ps at code 11 (301.9 against 279.2 ps).

Where three coarse delays exceed the low time of `ck` (trim 3 with a 70 % input at tt and slow), the delayed clock is still high when `ck` rises. The pulse then starts when the delayed clock falls, 23 ps late at tt (core.sp with the one-shot's inner nodes saved), and is as wide as the low time. The bench's widths at those two cases are therefore the low time of `ck`, not three coarse delays. The duty is not affected, because the line sources take their edges from the bench and not from the pulse.

### Extracted core

Runs without `--schematic` on build/layout/dcc_core.gds as written at 02:10 on 2026-12-22 with the layout script of commit c122142, after signoff's DRC, LVS and extraction passed on it (356 devices, 1321 fF of wiring), at commit 3987b96:

| Figure | tt | slow | fast |
|---|---|---|---|
| duty_error_pts | 1.827 | none, the bench fails | 1.473 |
| worst mean error by case (in30_trim0, in70_trim0, in30_trim3, in70_trim3), points | -1.78, -1.78, -1.82, -1.82 | -7.08, -7.08, -7.93, no output | -1.30, -1.30, -1.47, -1.47 |
| one-shot width at 30 % and 70 %, trim 0, ps | 343.1, 371.3 | 366.5, 384.3 | 290.5, 290.2 |
| one-shot width at 30 % and 70 %, trim 3, ps | 369.0, 361.1 | 367.3, 251.7 | 350.2, 375.9 |
| widths at `set` and `rst`, least to largest, ps | 430.8 to 501.4 | 599 to 643 | 308.6 to 363.2 |
| CPU, s | 455.7 | 461.4 (to the failure) | 494.0 |

These runs also went one or two at a time with other simulations on the machine, and take about twice the CPU of the schematic. At trim 0 the extracted one-shot is wider than the schematic's at every corner (290 against 191 ps at fast). At tt and fast the row is met. At slow the extracted lines widen the pulse from about 367 ps to 599 to 643 ps. At code 11 the reset line is then still high at the next set edge, the output flop's set-to-output delay rises from 398 to 445 ps, and the duty reads 7.1 points low at trim 0 (7.9 at trim 3, whose worst single period is 8.4 points low). At trim 3 with a 70 % input the one-shot gives only 252 ps, starting about 770 ps after the input's rising edge, and neither line carries it to the output flop, so `wclk` never toggles and the bench fails.


With the fine cell redrawn and resized and the output flop rebalanced on their extracted netlists (commit e2fa075, `signoff sim signoff/timing_core.toml core --corner CORNER -j 1`, trim codes as the corner's cases give), the row is met at every corner: duty_error_pts 0.428 at tt, 1.285 at slow and 0.414 at fast. At trim 0 the one-shot gives 343 and 371 ps at tt (30 % and 70 %), 367 and 384 ps at slow and 290 ps at fast, and the lines carry 327 to 362 ps, 369 to 389 ps and 266 to 267 ps to the output flop. The slow run took 250 s of CPU.

Not run: trim codes other than the corner's cases, a 50 % input, the crossings, mismatch samples and a convergence run at a 5 ps step.

## Running

`signoff sim signoff/timing_core.toml core --corner tt --schematic -j 1` runs one corner on the schematic. For a hand run, set SIGNOFF_DIR to a run folder, SIGNOFF_HEADER to a corner header, SIGNOFF_NETLIST to the core's netlist, and SPICE_USERINIT_DIR to a folder with the kit's .spiceinit, then run `bash benches/core/run.sh` from the project root.
