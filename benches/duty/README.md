# Duty-cycle restorer and its bench

The restorer rebuilds the 800 MHz word clock with a duty cycle set by a 4-bit code. It reads the clock's period with a coarse and a fine delay line, then sets the output flop with each input edge and resets it after a delay of D fine steps. The scheme follows the all-digital pulsewidth-control circuit with programmable duty cycle (Sections II and III of that paper), with a divider that keeps both REF edges on matched paths, a trim of the line, and a check of the set and reset paths at one period.

## Signal path

The word clock passes an input buffer (dcc_buf) to a TSPC divider (dcc_div2) and a one-shot (dcc_oneshot). The divider gives REF, high for exactly one input period, and REFB, which rises one period after REF through an identical flop and buffer. Both are held low while det is low, so that nothing toggles at the REF rate on the paths during generation. The one-shot gives a pulse three coarse delays wide on each rising input edge.

MUX0 (dcc_mux2) feeds the coarse line with REF while detecting and with the pulse while generating. Its replica feeds the matching line with REFB or the pulse. The coarse line (dcc_cdl) holds 16 coarse cells in enable groups of cells 1 to 3, 4 to 7, 8 to 11 and 12 to 16. MUX1 is four 4-to-1 muxes, one for each tap offset, so that MUX1 output k carries tap 4q + k for quarter q. MUX2 picks one MUX1 output into the fine line (dcc_fdl, three fine cells). The matching line is a MUX1 and a MUX2 replica with their first inputs selected and three fine cells, the first of which carries the half step. The fine line ends on the reset input of the output flop (dcc_outff) and the matching line on its clock. Both paths carry the pulse's rising edge. The output flop sets on the rising edge of `set`, and makes its own short reset from the rising edge of `rst`, ended by its own state. That reset also clears the set stage, so that a set line still high cannot set the flop again. A two-bit counter (dcc_count) clocked by the output lets the sequencer see the output toggle.

Every detector is a TSPC flop (dcc_tspc) whose data is the REFB side and whose clock is the REF side, so that it reads 1 when the REF edge arrives after REFB rises, that is, when the path is longer than one period.

| Detector | Clock | Data | Reads 1 when |
|---|---|---|---|
| cpi0 to cpi3 | taps 4, 8, 12 and 15, buffered | REFB after the MUX0 replica, buffered | the tap is later than one period |
| crs0 to crs3 | MUX1 outputs 0 to 3, buffered | REFB after the MUX1 replica, buffered | tap 4q + k is later than one period |
| fine | fine line end | matching line end | tap Bc plus the loaded fine cells is later than one period |
| cal | matching line end | fine line end | the reset line is still high at the next set edge |

## Cells

Leaf cells are the sign-off cells. dcc_cdl, dcc_fdl and dcc_restorer are levels above them.

| Cell | Function | Ports besides vdd, vss |
|---|---|---|
| dcc_buf | two-inverter buffer | in, out |
| dcc_div2 | TSPC divide-by-2, REF and REFB, both held low while det is low | clk, det, ref, refb |
| dcc_oneshot | rising-edge pulse three coarse delays wide | clk, t0, t0b, t1, t1b, pulse |
| dcc_mux2 | one-hot 2-to-1 mux | i0, i1, s0, s0b, s1, s1b, out |
| dcc_mux4 | one-hot 4-to-1 mux, its output stage driven through a two-inverter taper so that its mux node swings fully on a narrowed pulse | i0 to i3, s0, s0b to s3, s3b, out |
| dcc_coarse | tri-state coarse cell with 2-bit load trim | in, en, enb, t0, t0b, t1, t1b, out |
| dcc_fine | fine cell with switched full and half step loads that follow the trim, whose output stage holds a pulse high for a least width that grows with the trim | in, full, fullb, half, halfb, t0, t0b, t1, t1b, out |
| dcc_tspc | TSPC detector flop | d, clk, q |
| dcc_outff | TSPC output flop, set on the rising clk edge and reset by a pulse made from the rising rst edge, with output driver | d, clk, rst, out |
| dcc_count | two-bit Johnson counter (Gray sequence) clocked by the output | clk, count0, count1 |

Each control of dcc_restorer comes in both polarities (x and xb). The groups are det (MUX0 on REF and REFB, and the divider outputs), en0 to en3 (coarse groups), q0 to q3 (MUX1 quarter, one-hot), m0 to m3 (MUX2, one-hot), f0 to f2 (fine loads), h (half step), t0 and t1 (trim), and oen (output flop data, true only). The outputs are cpi0 to cpi3, crs0 to crs3, fine, cal, count0, count1 and out.

| Quantity | Value |
|---|---|
| Coarse step tau_c after trim | 83 to 125 ps (period in cells 10 to 14) |
| Trim, per code at tt | 90 ps at code 0 and 141 ps at code 3 with the cells of commit ce7f417 (codes 1 and 2 read 107 and 125 ps on the earlier cells and were not measured again) |
| tau_c / tau_f | 3.86 to 4.06 at trim 0 and 3 at tt, trim 0 at slow and trim 2 at fast (doc/notes/dcc-reset-pulse-crossings.md) |
| Half step | half of the fine step, matching line only |
| Pulse width | three coarse delays: 260, 308, 351 and 396 ps at trim codes 0 to 3 at tt, under 375 ps wherever tau_c is at most 125 ps |
| Detector decision | within 6 ps of the clock edge for a rising data edge |

## Sequencer

rtl/lapel_dcc_seq.sv runs on the 62.5 MHz clock. Controls change on the rising edge. One flop takes every detector output and the output counter on the falling edge, 8 ns after the change (the detectors settle within 6 ns), and the next rising edge decides on it, so each test holds its controls for one cycle. A second synchroniser flop is not used: a detector output only toggles while the period sits within jitter of a decision boundary, where either answer lies within the quantisation, and the flop has about 8 ns to resolve. The first decision after reset waits for a falling-edge sample taken after reset release. The output flop's data (out_en) stays low until the setting is made and the offset check has passed.

| Port | Direction | Function |
|---|---|---|
| clk, rst_n | in | 62.5 MHz clock, asynchronous active-low reset |
| redetect | in | a rising edge starts detection again |
| lock | in | loop lock. While low, out_en and ready are held low, and a rising edge starts detection again |
| code[3:0] | in | duty code, 5 to 11 for 31.25 to 68.75 % |
| trim_force, trim_value[1:0] | in | use this trim code instead of the search |
| cpi[3:0], crs[3:0], fine, cal | in | detector outputs |
| count[1:0] | in | Gray count (00, 01, 11, 10) clocked by the restorer's output |
| det, line_en[3:0], mux1_sel[3:0], mux2_sel[3:0], fine_load[2:0], half_step, trim[1:0], out_en | out | restorer controls, one polarity |
| ready | out | the output carries the coded duty and has been seen to toggle |
| cal_fail | out | the offset check never saw the reset, and the output is held low |
| period[5:0], offset[3:0] | out | P = {Bc, Bf} and the path correction at one period as corr, with C = 2 corr + 1 quarter fine steps, for status |

| State | Test | Decision |
|---|---|---|
| TRIM | CPI at the present trim | raise the trim while tap 15 is earlier than the period, else take the quarter q |
| COARSE | MUX1 at quarter q | Bc = 4q + (early outputs) - 1 |
| FINE_MID | tap Bc with two fine loads | test three loads if early, else one |
| FINE_LAST | tap Bc with one or three loads | Bf |
| CAL | generation with the output held low, D around one period in half steps | the boundary between the last two settings, where the reset pulse stops overlapping the next set edge, or FAIL |
| RUN | generation | follows the code each cycle, and raises ready once the count changes |
| FAIL | generation with the output held low | none until a rising edge of redetect or lock |

The period reads by truncation as P = {Bc[3:0], Bf[1:0]} fine steps, so it lies between P and P + 1. The check in CAL reads it again through the reset path, and gives the correction C in quarter steps. The delay is set in half steps as D2 = round(code (4P + 2 + C) / 32), with the product formed by shifts and adds. D is D2 / 2 rounded up, and the half step on the matching line takes back half a step when D2 is odd.

The CAL state steps the setting from 2P + 1 half steps, one half step a test for at most six steps, until the cal detector changes its answer. The boundary lies between the last two settings, so C is set to their midpoint: C = 2E - 1 after a walk upwards that first reads 0 at E half steps, and C = 2E + 1 after a walk downwards that first reads 1 at E. C is odd and lies between -11 and 11. The reset path's lateness grows with its delay in the restorer (about 11 ps at code 5 and 28 ps at one period at tt), so a correction measured at one period is folded into the period rather than added to every code, and scales with the code. A walk downwards that reaches -6 half steps without cal ever reading 1 means that no reset reached the output flop (or that it is later than the walk can reach). The sequencer then enters FAIL and raises cal_fail instead of RUN. A reset first seen at the last step still calibrates, with C = -11. A reach of four half steps was too short for a mismatch sample at tt whose detection read the period one step long.

RUN raises out_en at once and ready only after the sampled count differs from its value one cycle before. Both compared samples are taken at least 8 ns after out_en rises, so the first comparison comes two cycles into RUN. A counter is used rather than a sample of the output, because at N = 26 the word clock is exactly 13 sequencer periods and a synchronised sample of the output reads one level every cycle. The count advances N/2 steps a sequencer period, so it is blind only when N is a multiple of 8, which is outside the channel range of 24.96 to 26.24. A stuck output never raises ready.

With a forced trim, detection takes four tests and CAL two to seven, so RUN starts 6 to 11 cycles after the first falling edge after reset release. Ready follows two or three cycles later for N from 24.96 to 26.24. Each step of the trim search adds a cycle. The typical case (trim 0, P = 55, matched paths) is in RUN after 6 cycles and ready after 8 (128 ns).

A rising edge of redetect or lock starts detection again at TRIM, which clears ready, out_en and cal_fail. The lock input is registered, so out_en and ready fall at the first rising edge of clk after lock falls.

tests/rtl/lapel_dcc_seq_tb.sv checks the setting against code/16 of the period for tau_c from 83.3 to 124.8 ps in 0.5 ps steps and all seven codes, within 23 ps, with ideal detectors that read unknown for 6 ns after each change. It also covers a reset path slower or faster than the set path by 1.25 and 2.5 % of its delay over the trimmed range of tau_c, a reset seen only at the last CAL step, a reset out of the walk's reach, detectors that change their answer on every REF edge at five decision boundaries (taps 8, 12 and 13 at one period, the fine test and the check), the trim search, a forced trim, re-detection on command and on lock, loss of lock after ready and during detection, a stuck output, a missing reset, the output at N = 26, 25 and 24.96 from eight starting phases each with ready two or three cycles into RUN, and known outputs after reset with every input unknown.

## Bench

benches/duty/run.sh is a command bench. It compiles the sequencer with benches/duty/dcc_bench_top.sv, which adds a code stepper, the input swap and both polarities of each control, and runs benches/duty/duty.sp once for each case in a folder of its own. Each control reaches the restorer through a kit inverter (sg13g2_inv_1), each detector output and count bit drives one, and the output drives a sg13g2_buf_4. The word clock is a clipped sine with 60 ps edges behind 50 ohm and 20 fF. Both supplies ramp from 0 V in 0.5 ns, and the word clock counts as started at 0.5 ns.

Once ready is high, the stepper gives each code one sequencer cycle (16 ns). The sequencer registers the code, so code k of a pass holds from k + 1 to k + 2 cycles after the cycle in which ready rose. The duty at `wclk` and the pulse widths at the output flop's `set` and `rst` inputs are read by `lapel_measure duty` at vdd/2, from 4 ns after the code takes effect to 0.3 ns before the next. A width is each period's share of the window's mean period.

The sign-off case has two passes. After the first, the stepper raises swap, a dac_bridge ramps duty_ctl over 5 ns behind a 1 ns RC, and the word clock's clipping level and edge shape follow it from 30 % to 70 %. The duty thus moves over about four word cycles, and every cycle keeps one rising and one falling edge. The second pass starts one cycle after the swap and makes no new detection. This is sound because detection reads the period from REF, whose high time is one input period whatever the input duty, so the 70 % codes of the sign-off case reuse the detection made at 30 %. Detection at a 70 % input runs only in the sweep (case in70_detect).

| Case | Run by | Input duty | Trim | Codes |
|---|---|---|---|---|
| in30_in70 | sign-off | 30 %, then 70 % | searched at 30 % | 5 to 11 at each input |
| in70_detect | sweep | 70 % | searched | 5 to 11 |
| trim0 to trim3 | sweep | 30 % | forced to 0 to 3 | 5, 8 and 11 |
| in50 | sweep | 50 % | forced to 0 | 5 and 11 |
| in50_code8 | bench duty_mismatch | 50 % | searched | 8, one cycle |

Case in50 checks the pulse widths on the set and reset lines, where the window is tightest: at code 5 the set line must be low again by the reset edge, and at code 11 the reset line must be low again by the next set edge. A 30 % input cuts the one-shot's pulse to its own 375 ps high time and can hide a pulse that is too wide. The case matters most at slow, where tau_c is largest.

## Figures

The sign-off run prints these figures.

| Figure | Meaning |
|---|---|
| duty_error_pts | worst of abs(duty - code * 6.25) over both inputs and the seven codes, in percentage points |
| duty_error_in30_pts, duty_error_in70_pts | the same for each input |
| ready_ns | from the word clock's start to the rising edge of ready |
| set_width_min_ps, set_width_max_ps | least and largest pulse width at `set` over every code window |
| reset_width_min_ps, reset_width_max_ps | the same at `rst` |
| cal_fail | 1 when the sequencer ended in FAIL |
| trim_code, period_steps, offset_half_steps | trim, P and the path correction at one period (C / 2) as the sequencer found them |
| supply_ma, power_mw | restorer supply, averaged over the code-8 cycle at 30 % |
| cpu_s | CPU time of the cases, ngspice and Icarus together |
| run_s | wall time of the bench |

Bench duty_mismatch runs case in50_code8 alone, and is described in benches/duty_mismatch/README.md.

The sweep prints, for each case, duty_error_CASE_pts, ready_CASE_ns, set_width_min_CASE_ps, set_width_max_CASE_ps, reset_width_min_CASE_ps, reset_width_max_CASE_ps, cal_fail_CASE, trim_code_CASE, period_steps_CASE and offset_half_steps_CASE, then cpu_s and run_s. The figures of in50 at slow stand for the pulse-width check.

The bench fails with a message, and prints nothing, when a case ends in FAIL, when ready has not risen by 1 us, when a code window holds fewer than two whole periods at `wclk`, `set` or `rst`, when the input shows a runt or an extra edge during the swap (a mean period under 1212 ps, or a share outside 20 to 80 %), and when ngspice reports an error.

## Time step

The largest time step is 10 ps, with `set xtrtol=7` in the deck. It does not meet the convergence criterion of 1 ps on the detector decisions: against 5 ps at tt, tap 14 and `rst` arrive about 4 ps late, and each detector's clock gains 2 to 3 ps on its data. The 5 ps step would take about 1.7 times the CPU, which the sign-off run cannot afford, so a decision with less than about 3 ps of margin may read differently here than in a converged run. doc/notes/duty-step-convergence.md records the runs.

## Running

Sign-off runs the sign-off case alone (`signoff sim signoff/lapel.toml duty --corner tt` for one corner). It simulates about 400 to 430 ns, ready included, and took 942 to 1084 s of CPU a corner with the three corners side by side and other simulations on the machine (doc/notes/duty-path-correction.md). Its time-out is 35 minutes. `make duty-sweep DUTY_CORNER=slow` runs the sweep at one corner, two cases at a time (DUTY_JOBS). Its cases took 35 to 55 minutes of CPU each at tt with the earlier two-cycle tests, and have not run with one-cycle tests. The sweep only has signoff write the corner's header, netlist and .spiceinit to build/duty-sweep/CORNER/corner, and its cases run beside it in the same environment. The figures are left in build/duty-sweep/CORNER/figures.txt, to be recorded in doc/notes/duty-sweep.md.

For a hand run, set SIGNOFF_DIR to a run folder, SIGNOFF_HEADER to a corner header (the kit's .lib lines, `.temp` and `.param vdd`), SIGNOFF_NETLIST to the leaf cells concatenated, and SPICE_USERINIT_DIR to a folder with the kit's .spiceinit, then run `bash benches/duty/run.sh` from the project root.

| Variable | Effect |
|---|---|
| DUTY_SWEEP | any value runs the sweep cases instead of the sign-off case |
| first argument | mismatch runs case in50_code8 with the figures of bench duty_mismatch |
| DUTY_CASES | runs only the named cases |
| DUTY_JOBS | runs that many cases side by side, one ngspice thread each (1) |
| DUTY_STEP | largest time step (10p) |
| DUTY_EXPORT | copies the corner's header, netlist and .spiceinit to this folder and runs nothing |
