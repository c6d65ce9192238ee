# LAPEL

LAPEL is a 3.2 GHz fractional-N clock generator for the PHY of a wide stacked-memory interface, on IHP SG13G2 with 1.2 V sg13_lv devices, rppd and rsil resistors and cap_cmim capacitors. A 125 MHz reference drives a type-II charge-pump loop with an LC oscillator whose current source feeds the coil's centre tap, so that the tank sits near the pair's gate-source voltage and no thin-oxide device sees more than 1.6 V. A multi-modulus divider under a MASH 1-1-1 modulator closes the loop, and two TSPC stages give 1.6 GHz for the lane serializers and 800 MHz for the word clock. An all-digital duty-cycle restorer at the far end of the clock spine measures the word clock's period with two delay lines and a time-to-digital detector, then rebuilds the clock with a programmed duty cycle of 31.25% to 68.75%. The supply is 1.2 V within 5% and the junction range is -40 to 125 °C.

The loop's bandwidth is untrimmed. The pump current is a fixed fraction of the supply forced across an rppd resistor of the same segment as the filter's R1, so Icp·R1 moves only with the supply, and the band search works at vdd/2, where the oscillator gain depends on the varactor slope alone.

```
 ref_in ─▶ ref_buf ─▶ pfd ─▶ pump ─▶ loop_filter ─▶ vco ─▶ vco_buf ─┬─▶ div2_tspc ─▶ 1.6 GHz ─▶ div2_tspc ─▶ 800 MHz ─▶ spine
                       ▲      ▲ iref                  │ band[3:0]     │                                                    │
                       │   bias_gen                   │               ▼                                                    ▼
                       └──── div_out ◀── mmd: div23_cml, 3 × div23 ◀── p[3:0] ◀── lapel_mash111            dcc restorer ─▶ wclk_out
```

## Results

Every figure below comes from `signoff run signoff/lapel.toml` in the run of `.ci/run` on a clean clone at commit 67be4d4 (2026-12-21), on the schematic with estimated wire loads, unless its row names another run. That run ended SIGNOFF OPEN with exit 0, and every row not in `signoff/pending` passed. No block was drawn at that commit. Since then the restorer's timing core has been drawn and the logic's flow, the retune run and the datasheet built, and their figures, in the sections below, name their own runs of this landing. The duty rows now judge the restorer with the drawn core extracted: the figures in the table are the schematic's of 67be4d4, and the extracted core's stand beside them under Timing core layout. The model's figures come from `lapel_model`, fed by the block runs that bench model makes at the same corner in the same bench run. The closed loop takes the two-run path at every corner, because a settling run on transistors alone would take over three hours a corner (doc/notes/loop-timing.md).

| Row | Limit | tt | slow | fast | Run that made it |
|---|---|---|---|---|---|
| vco_low_end, GHz | at most 3.12 | 2.905 | 2.821 | 2.996 | bench vco, transistors, vctrl behind the loop filter, each band read after the control nodes settle |
| vco_high_end, GHz | at least 3.28 | 3.584 | 3.473 | 3.717 | bench vco, as above |
| band_overlap, % | at least 30 | 57.9 | 50.7 | 63.0 | bench vco, as above |
| oscillator_stress, V | at most 1.6 | 1.306 | 1.239 | 1.416 | bench vco, as above, every band at five control voltages; `lapel_measure stress` over every sg13_lv device of vco and vco_buf |
| reference_spur, dBc | at most -40 | -64.1 | -68.4 | -59.5 | bench pump, transistors with the oscillator's control input on vctrl and the oscillator gain measured in the same deck |
| loop_bandwidth, MHz | 1.3 to 2.7 | 1.733 | 1.693 | 1.846 | bench model, of N 24.96, 25.6 and 26.24, each at the band that the Verilated search chooses, the one farthest from the middle of the limits |
| phase_margin, degrees | at least 50 | 56.02 | 55.35 | 55.82 | bench model, the least of the three channels |
| lock_time, µs | at most 20 | 16.58 | 16.58 | 16.59 | bench model, reset to lock through the band search, worst of the three channels and one midway between two bands |
| jitter (estimate), ps | at most 1.5 | 0.957 | 1.016 | 0.940 | bench model, 10 kHz to 50 MHz, the worst channel, from the locked modulator run and the measured noise densities through the loop |
| fractional_spur (stretch), dBc | at most -45 | -69.6 | -71.1 | -68.4 | bench model, channels 0.5 to 3 MHz from 25 |
| power, mW | at most 100 | 17.04 | | | bench model, the blocks' supply currents in short runs of their own, at tt only |
| lock_typical and lock_corners, ps | at most 20 | 4.52 | 5.86 | 3.46 | bench loop, settling run: transistor ref_buf, pfd, pump, bias_gen and loop_filter, the modulator in Icarus, and a phase-domain oscillator and divider fitted to the model bench's oscillator runs at that corner |
| model_agreement, % | at most 20 | 7.76 | 6.71 | 7.78 | bench loop, the settling run against `lapel_model step` from the same start, each as a share of its own step |
| divider_count, cycles | 0 | 0 | 0 | 0 | bench loop, three ten-cycle runs on transistors alone, going on from the settling run's state |
| correction_sign | 1 | 1 | 1 | 1 | bench loop, the same runs with the reference as settled, 1 ns early and 1 ns late |
| divider_ratio_16 and divider_ratio_31, cycles | 0 | 0 | 0 | 0 | bench div, transistors at 3.8 GHz |
| duty_accuracy, points | at most 4 | 1.61 | 2.06 | 0.90 | bench duty, transistors with the sequencer in Icarus: one run a corner from reset at a 30% input, the seven codes, then the seven codes at a 70% input with the same detection |
| duty_sigma, % | at most 1 | 0.726 | | | bench duty_mismatch, ten fixed-seed mismatch samples at tt, each from reset through trim and detection to code 8 at a 50% input |
| duty_ready (stretch), ns | at most 200 | 144.1 | 176.1 | 160.1 | bench duty, the same run, from the word clock's start to ready |
| logic_bench, failed checks | 0 | 0 | | | bench logic, around the model with the tt and slow parameter files committed in tests/cases/logic |
| logic_reset, unknown outputs | 0 | 0 | | | bench logic, the reset test in Icarus |

Figures without a row, from the same run:

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| oscillator gain at vmid over the locking bands, MHz/V | 159 to 188 | 163 to 187 | 161 to 191 | bench vco |
| band reach from vmid, least over every band, up and down, MHz | 39.3, 37.4 | 33.5, 32.7 | 48.5, 43.4 | bench vco |
| settled read against a 200 ns run at one band, MHz | +0.03 | -0.58 | +0.50 | bench vco, band 7 at vdd/2 |
| differential amplitude, V | 0.97 to 1.14 | 0.81 to 1.00 | 1.08 to 1.30 | bench vco |
| oscillator and buffer current, mA | 6.83, 2.07 | 5.65, 1.64 | 8.29, 2.57 | bench vco |
| start-up from a 10 mV imbalance, ns, and loop gain at band 15 | 1.65, 2.86 | 2.41, 2.12 | 1.30, 3.65 | bench vco |
| Icp·R1, V, and worst up and down mismatch, % | 1.091, 0.33 | 1.035, 1.23 | 1.149, 0.10 | bench pump |
| bands chosen at N 24.96, 25.6 and 26.24 | 9, 7, 5 | 7, 5, 3 | 12, 10, 8 | bench model, the Verilated band search |
| bandwidth at N 24.96, 25.6 and 26.24, MHz | 1.733, 1.819, 1.897 | 1.693, 1.733, 1.791 | 1.846, 1.990, 2.085 | bench model |
| jitter shares, ps rms: modulator, pump, resistors, reference, oscillator | 0.42, 0.81, 0.21, 0.00, 0.20 | 0.33, 0.90, 0.26, 0.00, 0.21 | 0.55, 0.73, 0.17, 0.00, 0.17 | bench model, at the worst channel |
| power by block, mW: vco, vco_buf, dividers, duty, logic, pump, bias_gen, pfd and ref_buf | 8.15, 2.41, 2.97, 2.36, 0.59, 0.30, 0.21, 0.04 | 6.43, 1.81, 2.46, 2.06, 0.53, 0.24, 0.17, 0.04 | 10.41, 3.13, 3.56, 2.69, 0.65, 0.38, 0.27, 0.05 | bench model; the logic's share is an estimate, f·V²·(clock load + 0.1 of the other pin load) over the clock domains of the Yosys netlist of rtl/ on the kit's cells (doc/notes/model-power-and-noise.md) |
| settling time to 20 ps, µs | 1.0 | 0.875 | 1.0 | bench loop, settling run |
| reference buffer's period error from the first ten-cycle cycle, ps | 0.08 | 0.39 | 0.11 | bench loop, runs hold, advance and retard |
| vctrl drift over ten cycles with the reference as settled, mV | -5.9 | +3.7 | -18.0 | bench loop, run hold; over the 10 mV aimed at at fast, listed in `signoff/pending` |
| vctrl response to a 1 ns early and late reference, less the drift, mV | +92.5, -87.3 | +78.5, -77.0 | +104.0, -96.8 | bench loop, runs advance and retard |
| oscillator against its fit at the preset vctrl, MHz | +2.70 | +2.62 | +2.65 | bench loop, run start, read from 30 to 45 ns |
| p change after div_out rises in the alternating case, ns, and its count errors | 0.31, 0 | 0.43, 0 | 0.22, 0 | bench div |
| lock at the three channels and the midway one, µs | 16.58 to 16.59 | | | bench logic |
| retune from N 24.96 to 26.24 and back, relock, µs | 15.60, 15.61 | | | bench logic |
| divider cycles from a stopped reference to loss of lock, and to STATUS lock and restorer ready, out_en and ready falling | 6, 6 | | | bench logic |
| relock after the reference returns: from a 2 µs stop after ready, and from stops of 100 ns and 3 µs in a count window (worst), µs | 15.59, 17.24, 17.26 | | | bench logic |
| window phases flagged as failed calibration, of 8, 5 MHz past band 0, band 0 at the least reach and band 15, with no lock reported | 8, 8, 8 | | | bench logic, slow parameter file |
| reach left over the temperature ramp, MHz | 20.6 | | | bench logic, with the drift of the earlier tank-on-vdd oscillator |
| duty error at a 30% and a 70% input, points | 1.59, 1.61 | 2.06, 2.04 | 0.87, 0.90 | bench duty |
| pulse width at the output flop's set and reset inputs, least to largest, ps | 282 to 287, 274 to 289 | 341 to 382, 333 to 380 | 235 to 242, 210 to 233 | bench duty |
| trim code, period in fine steps, path correction in half steps | 0, 55, -1.5 | 0, 40, -2.5 | 2, 53, -0.5 | bench duty |
| restorer supply power, mW | 2.32 | 2.04 | 3.12 | bench duty, averaged over one code's cycle |
| duty at the 50% code over the ten samples, % | 48.23 to 50.85 | | | bench duty_mismatch |

The oscillator bench first runs band 7 at vdd/2 for 200 ns, and each later run starts vctrl and the coupled varactor nodes from the offset that the settled run shows at the read, trimmed per band by short runs of bands 0 and 15, so each frequency is read with those nodes settled (doc/notes/vco-control-settling.md). The model bench reads every band at vdd/2 the same way and fits only the bands that the loop locks in (doc/notes/model-oscillator-runs.md).

The loop bench's ten-cycle runs go on from one of the settling run's last edge pairs, with every node of ref_buf, bias_gen, pfd, pump and loop_filter that holds state, and the modulator's registers, as they were there, and the pump on. No node is moved by the fit's error. At fast run hold still moves vctrl by 18 mV, because the transistor oscillator starts from its operating point and its period still rises over the ten cycles at -40 °C (doc/notes/loop-ten-cycle-state.md).

The restorer takes each test in one sequencer cycle: every detector output and the output's counter are sampled once on the falling edge and used on the next rising edge. Its path check is folded into the period in quarter steps, so the correction at each code is that code's share of the one measured at one period (doc/notes/duty-path-correction.md). The duty bench judges both inputs on one detection made at the 30% input, because REF's high time is one input period whatever the input duty. Detection at a 70% input, the four forced trim codes and a 50% input at codes 5 and 11 run in `make duty-sweep` (doc/notes/duty-sweep.md). `make crossings` runs bench duty at ff, 1.14 V and 125 °C (1.23 points, ready at 144 ns) and at ss, 1.14 V and -40 °C (2.84 points, ready at 160 ns) in its run at commit 96e8413, and bench div counted right at all four crossings in its run at commit 9bc6d34 (doc/notes/crossings.md).

### Timing core layout

The restorer's timing core (`dcc_core`: the one-shot, the fine line, the matching line and the output flop, circuits/dcc_core.sp) is drawn by `layout/dcc_core.py` with the kit's own PCells, one PCell a device, each cell's nets on metal-3 tracks in a channel between its N and P rows. The one-shot is the lowest row, the fine line and the matching line lie above it as two rows of three alike fine cells in the same orientation, and the output flop sits right of both lines, placed so that the set and reset wires from the line ends are of equal length (doc/plots/layout.png). The core is cut after MUX2 and after its replica, so both lines start at matched points. signoff's KLayout DRC finds no violation and its LVS matches 356 devices and 22 ports. The core measures 7,977 µm² by signoff, with 988 fF of wiring capacitance from its extraction (Magic, capacitance only), in `signoff run signoff/timing_core.toml --release` at commit 0717fcc.

Drawing the core showed that its wiring is far larger than the schematic's estimates (the fine cell's x node carries 19.9 fF, its output 11.1 fF). With the first layout the fine step grew to τc/2.7, the lines widened the pulse to about 600 ps at slow, and the output flop's set path trailed its reset path by up to 28 ps, so bench core read 5.5 points at slow. The fine cell was redrawn with each trim switch beside its load and resized so that its extracted step is τc/3.9 to τc/4.24 over the trim codes and corners, its restoring inverters were widened (doc/notes/dcc-fine-extracted-step.md), and the output flop was rebalanced on its extracted netlist (doc/notes/dcc-outff-extracted-balance.md). The undrawn restorer cells keep their estimates, which stands in `signoff/pending` (restorer-wire-estimates).

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| duty_accuracy, points, schematic | at most 4 | 1.61 | 2.06 | 0.90 | clean-clone CI of 67be4d4, bench duty |
| duty_accuracy, points, extracted core | at most 4 | 1.31 | 2.07 | 1.14 | clean-clone CI of 4bf9082, bench duty (the same figures as `signoff sim` at commit e2fa075) |
| duty_sigma, %, extracted core | at most 1 | 0.861 | | | clean-clone CI of 4bf9082, bench duty_mismatch, ten samples, duty 47.47 to 50.35% |
| duty_ready (stretch), ns, schematic | at most 200 | 144.1 | 176.1 | 160.1 | clean-clone CI of 67be4d4, bench duty |
| duty_ready (stretch), ns, extracted core | at most 200 | 128.1 | 160.1 | 160.1 | clean-clone CI of 4bf9082, bench duty |
| core_duty, points, schematic | at most 4 | 1.16 | 2.07 | 0.55 | `signoff sim signoff/timing_core.toml core --schematic` at commit 3987b96, trim codes 0 and 3 |
| core_duty, points, extracted core | at most 4 | 0.43 | 1.29 | 0.41 | `signoff sim signoff/timing_core.toml core` at commit e2fa075, trim codes 0 and 2 at tt, 0 at slow, 0 and 3 at fast |

duty_sigma read 0.726% over ten samples on the schematic in the CI of 67be4d4. signoff labels the duty rows' netlist schematic in its tables, as it does for every cell of a configuration of kind models, but the netlist that those runs include holds the core as Magic extracted it. With the extracted core, bench duty reads pulse widths of 328 to 372 ps at the output flop's inputs at tt, 371 to 391 ps at slow and 261 to 318 ps at fast, trim codes 0, 0 and 2, periods of 55, 40 and 53 fine steps, and restorer power of 2.80, 2.51 and 3.63 mW. Its CPU rose from about 1,030 s to 1,764, 1,871 and 1,996 s a corner, since the extraction splits every finger into a device of its own. The layout fault (tests/faults/fine_trim_load_open.patch) leaves the gate of one trim load of the fine cell unconnected in the layout script, and LVS of the core catches it.

`signoff run signoff/timing_core.toml --release` at commit b0645a4 (the code of 4bf9082) ended SIGNOFF PASS: zero DRC violations, an LVS match, core_duty from 0.414 to 1.285 points over the corners (1.285 at slow), and the layout fault caught by LVS. An earlier release run at commit 0717fcc ended SIGNOFF FAIL, because bench core then listed its schematic drivers and loads as cells of the configuration with no layout, so that core_duty counted as met on the schematic only; commit 4bf9082 made them the bench's own fixtures. `signoff run signoff/lapel.toml --release -j 4` at commit 5f1d013 (the code of 4bf9082, with the benches listed longest first) ended SIGNOFF PASS: all 24 items of the specification in 5,064 s and the three faults in 1,319 s, with the same figures as the CI run of 4bf9082 (duty_accuracy worst 2.07 points at slow, duty_sigma 0.861%, model_agreement 8.55%, jitter 1.016 ps at slow, flow setup 0.0489 ns and hold 0.0522 ns). It ran on four cores beside no other simulation, 106 minutes of wall time. Its stretch rows fractional_spur and duty_ready are met on the schematic of the undrawn blocks, as its notes say, and the project's own rows in `signoff/pending` stay open.

### Logic flow and retune run

Bench flow runs the logic through the kit's stock OpenROAD flow (flow/README.md). After the sequencer's restorer controls were moved onto flops, the lock detector's update shortened and the modulator's accumulators split, its run through `signoff sim` at commit 7ad077c (logic of 5164e77) gave setup slack of +0.049 ns at slow and +0.254 ns at fast, hold slack of 0.191 and 0.052 ns, no routing, antenna or electrical violation, 3,473 cells and 58,545 µm², in 546 s of CPU. The modulator's output is now one divider cycle later than before, which changes neither its sequence's spectrum nor its mean (doc/notes/mash-interface.md).

| Figure | tt | Run |
|---|---|---|
| duty codes across a retune, model: lock to ready after the first lock and each relock, ns | 191.1, 166.8, 183.1 | bench logic, retune duty case with the logic bench's restorer model, commit 21ab608 |
| largest duty error over the codes and the three locks, model, points | 0.50 | the same |
| duty codes across a retune, transistors: lock to ready after the first lock and each relock, ns | 184.7, 191.8, 191.2 | `make retune` (benches/retune), the restorer with the core of the first layout extracted, commit 6ae62f6, 4,689 s of CPU |
| duty at N 26.24, codes 5 to 11, and at N 24.96, codes 5, 8 and 11, % | 30.32 to 66.22; 31.92, 48.07, 68.67 | the same |
| largest duty error after the relocks, transistors, points | 2.53 (code 11 at 820 MHz) | the same |

The restorer held its output low from each channel write until lock returned, and detected again after each relock, in both runs.

The following rows and parts are open and stand in `signoff/pending` with their reasons: the ten-cycle drift at fast, the restorer's width window at ss, 1.14 V and -40 °C, the oscillator's drift over temperature, the duty sweep's and time step's remaining runs, the duty at the channel's ends, the undrawn restorer cells' wire estimates, and the sign-off run's time on a 2-core machine.

### Sign-off time

The run of `.ci/run` on a clean clone at commit 4bf9082 (2026-12-22, 8 cores, empty HOME) passed all 24 items of the specification in `signoff/lapel.toml` in 3,107 s (51.8 minutes) of wall time and its three faults in 928 s, and `signoff/lapel.toml` ended SIGNOFF PASS, as did `signoff/timing_core.toml`; the whole `.ci/run` exited 0 after 82.5 minutes (413 minutes of CPU), past CI's 60-minute limit on 8 cores, with every duty row on the restorer with the drawn core extracted, and the flow rows met (setup 0.0489 ns, hold 0.0522 ns, no violation). Its CPU by bench and corner, in seconds, from the benches' own counts:

| Bench | Budget a corner or sample | tt | slow | fast | Sum |
|---|---|---|---|---|---|
| model | 480 | 558 | 530 | 588 | 1676 |
| loop | 1200 | 979 | 877 | 940 | 2796 |
| duty | 1500 | 1787 | 1939 | 1955 | 5681 |
| duty_mismatch, ten samples at tt | 600 | 747 to 1084 | | | 8560 |
| flow, no corner | | 540 | | | 540 |

The duty benches now exceed the plan's budgets (duty 25 minutes a corner, a mismatch sample 10), since the extraction splits every finger of the core into a device of its own, and the specification's runs alone took longer than CI's 30-minute aim. This stands in `signoff/pending` (ci-two-cores). The CI run of commit 67be4d4, on the schematic, took 43.7 minutes in all.

The run of `.ci/run` on a clean clone at commit c765d14 (2026-12-22, 8 cores, empty HOME), with the benches listed longest first and make test and both configurations side by side, exited 0 after 64.0 minutes (375 minutes of CPU): the specification of `signoff/lapel.toml` passed all 24 items in 2,958 s and its three faults in 855 s, and both `signoff/lapel.toml` and `signoff/timing_core.toml` ended SIGNOFF PASS. That is still past CI's 60-minute limit on 8 cores (`signoff/pending`, ci-two-cores).

## Commands

The project needs these tools on the path: `signoff` (the project's sign-off), ngspice 45 with its XSPICE Icarus bridge, Icarus Verilog, Verilator, Yosys, OpenROAD with the stock flow scripts in `$FLOW_HOME`, g++ with C++17, GNU make, a Python with the klayout module (`$PYTHON_EXE`), and the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`. signoff runs KLayout, Magic and Netgen for the drawn core's DRC, LVS and extraction.

| Command | What it does |
|---|---|
| `make signoff` | builds the measurement tool, the loop model and the logic bench, and runs `signoff run signoff/lapel.toml`, every bench at the tt, slow and fast corners; this is the main job |
| `make test` | the tests of the measurement code (signals with known answers, and garbled or truncated files that must fail), the self-checking Icarus tests of the logic, and the loop model's tests (a linear loop with a closed-form bandwidth and phase margin, a phase step of known sign, and missing or garbled parameter files that must fail) |
| `make logic` | the logic bench alone, into `build/logic` |
| `make plots PARAMS_TT=... VCO_TT=... VCO_SLOW=... VCO_FAST=...` | the plots in `doc/plots/`: the tuning curves from bench vco's run folders at the three corners, and the lock transient and phase noise from the model bench's parameter file at tt (doc/plots/README.md) |
| `make crossings CROSSINGS_JOBS=2` | the shortest bench of every block at the crossings of the ranges (ss at 1.14 V and -40 °C, ff at 1.14 V and 125 °C, ss with bcs passives, ff with wcs passives), and bench duty at the first two; `CROSSINGS_BENCHES="div duty"` runs those benches alone; results in doc/notes/crossings.md |
| `make layout` | draws the duty-cycle restorer's timing core with `layout/dcc_core.py` into `build/layout/dcc_core.gds` (also part of `make build`, since the sign-off runs read it) |
| `make layout-plot` | renders that layout into `doc/plots/layout.png` |
| `make flow` | the logic through the kit's stock OpenROAD flow alone, into `build/flow` (flow/README.md) |
| `make retune RETUNE_CORNER=tt` | the retune run's transistor part: the restorer and its sequencer fed by the word clock and lock of bench logic's retune timeline, about 80 minutes of CPU at tt (benches/retune/README.md) |
| `make duty-sweep DUTY_CORNER=tt` | the duty bench's longer cases outside sign-off: detection at a 70% input, the four forced trim codes, and a 50% input at codes 5 and 11; results in doc/notes/duty-sweep.md |

`.ci/run` installs what it uses, builds everything, then runs `make test` and `signoff run` on each configuration in `signoff/` side by side, each into its own log under build/ci/, and prints the logs in turn. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every row not met and every part of the specification not built yet.

## Repository

| Folder | Contents |
|---|---|
| circuits | one block a file, hand-written ngspice subcircuits with a reason for each size; `mmd.sp` and the `dcc_` level files assemble leaf cells |
| benches | ngspice decks of the blocks, and the command benches `model/`, `loop/`, `duty/` (benches duty and duty_mismatch), `core/` (the timing core alone), `logic/` and `retune/` (make retune) |
| layout | the klayout.db script of the duty-cycle restorer's timing core, with the kit's PCells (the GDS is built, never committed) |
| flow | the logic's run through the stock OpenROAD flow: script, flow configuration, constraints and timing scripts |
| rtl | synthesisable SystemVerilog: registers, start-up, band search, lock detector, the modulator, the duty-cycle sequencer and the top that holds them (register table in doc/registers.md) |
| model | the C++17 loop model, `build/bin/lapel_model`, an event-driven loop around the Verilated logic (model/README.md) |
| measure | C++17 measurement code, `build/bin/lapel_measure` |
| signoff | sign-off configurations (`lapel.toml` of kind models, `timing_core.toml` of kind analog for the drawn core), the locked limits and the pending list |
| tests | tests of the measurement code, the logic and the model, their inputs in `tests/cases/`, and the deliberate faults in `tests/faults/` |
| doc | datasheet, design review, register table, design notes (`doc/notes/`, one a failure met, with cause and fix) and the plots with their generators (`doc/plots/`) |
