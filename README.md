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

Every figure below comes from `signoff run signoff/lapel.toml` in the run of `.ci/run` on a clean clone at commit d8a58b1 (2026-12-21), on the schematic with estimated wire loads, unless its row names another run. No block is drawn yet, so no figure comes from an extracted layout. The model's figures come from `lapel_model`, fed by the block runs that bench model makes at the same corner in the same bench run. The closed loop takes the two-run path at every corner, because a settling run on transistors alone would take over three hours a corner (doc/notes/loop-timing.md).

| Row | Limit | tt | slow | fast | Run that made it |
|---|---|---|---|---|---|
| vco_low_end, GHz | at most 3.12 | 2.913 | 2.830 | 3.000 | bench vco, transistors, vctrl behind the loop filter |
| vco_high_end, GHz | at least 3.28 | 3.593 | 3.483 | 3.718 | bench vco, as above |
| band_overlap, % | at least 30 | 58.4 | 50.6 | 63.3 | bench vco, as above |
| oscillator_stress, V | at most 1.6 | 1.300 | 1.227 | 1.417 | bench vco, as above, every band at five control voltages; `lapel_measure stress` over every sg13_lv device of vco and vco_buf |
| reference_spur, dBc | at most -40 | -64.1 | -68.4 | -59.5 | bench pump, transistors with the oscillator's control input on vctrl and the oscillator gain measured in the same deck |
| loop_bandwidth, MHz | 1.3 to 2.7 | 1.697 | 1.662 | 1.876 | bench model, of N 24.96, 25.6 and 26.24, each at the band that the Verilated search chooses, the one farthest from the middle of the limits |
| phase_margin, degrees | at least 50 | 55.97 | 55.47 | 55.70 | bench model, the least of the three channels |
| lock_time, µs | at most 20 | 16.59 | 16.60 | 16.59 | bench model, reset to lock through the band search, worst of the three channels and one midway between two bands |
| jitter (estimate), ps | at most 1.5 | 0.962 | 1.025 | 0.945 | bench model, 10 kHz to 50 MHz, the worst channel, from the locked modulator run and the measured noise densities through the loop |
| fractional_spur, dBc | at most -45 | -69.5 | -71.1 | -68.2 | bench model, channels 0.5 to 3 MHz from 25 |
| power, mW | at most 100 | 16.65 | | | bench model, the blocks' supply currents in short runs of their own, at tt only |
| lock_typical and lock_corners, ps | at most 20 | 4.80 | 5.69 | 3.64 | bench loop, settling run: transistor ref_buf, pfd, pump, bias_gen and loop_filter, the modulator in Icarus, and a phase-domain oscillator and divider fitted to the oscillator bench at that corner |
| model_agreement, % | at most 20 | 7.10 | 6.33 | 7.28 | bench loop, the settling run against `lapel_model step` from the same start, each as a share of its own step |
| divider_count, cycles | 0 | 0 | 0 | 0 | bench loop, three ten-cycle runs on transistors alone, started from the settled state |
| correction_sign | 1 | 1 | 1 | 1 | bench loop, the same runs with the reference as settled, 1 ns early and 1 ns late |
| divider_ratio_16 and divider_ratio_31, cycles | 0 | 0 | 0 | 0 | bench div, transistors at 3.8 GHz |
| duty_accuracy, points | at most 4 | 1.11 | 3.39 | 0.90 | bench duty, transistors with the sequencer in Icarus: one run a corner from reset at a 30% input, the seven codes, then the seven codes at a 70% input with the same detection |
| duty_ready (stretch), ns | at most 200 | 320 | 304 | 304 | bench duty, the same run, from the word clock's start to ready; missed, as the synchronisers take about 130 to 190 ns |
| logic_bench, failed checks | 0 | 0 | | | bench logic, at tt only, around the model with the tt parameter file committed in tests/cases/logic |
| logic_reset, unknown outputs | 0 | 0 | | | bench logic, the reset test in Icarus |

Figures without a row, from the same run:

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| oscillator gain at vmid over the locking bands, MHz/V | 161 to 188 | 158 to 182 | 160 to 198 | bench vco |
| band reach from vmid over every band, up and down, MHz | 35.9, 40.0 | 28.7, 35.7 | 46.1, 46.2 | bench vco |
| differential amplitude, V | 0.97 to 1.15 | 0.81 to 1.01 | 1.08 to 1.31 | bench vco |
| oscillator and buffer current, mA | 6.85, 2.07 | 5.67, 1.64 | 8.30, 2.58 | bench vco |
| start-up from a 10 mV imbalance, ns, and loop gain at band 15 | 1.65, 2.86 | 2.40, 2.12 | 1.30, 3.65 | bench vco |
| Icp·R1, V, and worst up and down mismatch, % | 1.091, 0.33 | 1.035, 1.23 | 1.149, 0.10 | bench pump |
| bands chosen at N 24.96, 25.6 and 26.24 | 10, 7, 5 | 7, 5, 3 | 13, 10, 8 | bench model, the Verilated band search |
| bandwidth at N 24.96, 25.6 and 26.24, MHz | 1.697, 1.834, 1.904 | 1.662, 1.731, 1.776 | 1.876, 2.024, 2.108 | bench model |
| jitter shares, ps rms: modulator, pump, resistors, reference, oscillator | 0.42, 0.82, 0.21, 0.00, 0.20 | 0.33, 0.91, 0.26, 0.00, 0.22 | 0.55, 0.73, 0.17, 0.00, 0.17 | bench model, at the worst channel |
| power by block, mW: vco, vco_buf, dividers, duty, logic, pump, bias_gen, pfd and ref_buf | 8.15, 2.41, 2.97, 2.02, 0.55, 0.30, 0.21, 0.04 | 6.43, 1.81, 2.46, 1.75, 0.49, 0.24, 0.17, 0.04 | 10.41, 3.13, 3.56, 2.30, 0.60, 0.38, 0.27, 0.05 | bench model; the logic's share is an estimate, f·V²·(clock load + 0.1 of the other pin load) over the clock domains of the Yosys netlist of rtl/ on the kit's cells (doc/notes/model-power-and-noise.md) |
| settling time to 20 ps, µs | 1.0 | 0.875 | 0.875 | bench loop, settling run |
| vctrl drift over ten cycles with the reference as settled, mV | -34.8 | -16.7 | -1.2 | bench loop, run hold |
| vctrl response to a 1 ns early and late reference, less the drift, mV | +92.3, -85.9 | +36.6, -33.1 | +134.9, -128.8 | bench loop, runs advance and retard, with the pump released 1 ns after the first div_out edge |
| oscillator against its fit at the settled vctrl, MHz | -3.8 | -4.9 | -0.7 | bench loop, run start |
| p change after div_out rises in the alternating case, ns, and its count errors | 0.28, 0 | 0.40, 0 | 0.21, 0 | bench div |
| lock at the three channels and the midway one, µs | 16.58 to 16.59 | | | bench logic |
| retune from N 24.96 to 26.24 and back, relock, µs | 15.60, 15.61 | | | bench logic |
| divider cycles from a stopped reference to loss of lock | 6 | | | bench logic |
| reach left over the temperature ramp, MHz | 20.6 | | | bench logic, with the drift of the earlier tank-on-vdd oscillator |
| duty error at a 30% and a 70% input, points | 1.10, 1.11 | 3.19, 3.39 | 0.84, 0.90 | bench duty |
| pulse width at the output flop's set and reset inputs, least to largest, ps | 288 to 293, 286 to 298 | 320 to 381, 310 to 386 | 250 to 254, 205 to 229 | bench duty |
| trim code, period in fine steps, path correction in half steps | 0, 56, -2 | 0, 40, -2 | 2, 52, 0 | bench duty |
| restorer supply power, mW | 1.97 | 1.72 | 2.69 | bench duty, averaged over one code's cycle |
| CPU of benches model, loop and duty, s | 1190, 2289, 3030 | 1120, 2101, 2796 | 1246, 2440, 3067 | each bench's own count of its ngspice runs |

The oscillator bench reads each frequency 4 to 5.5 ns after the tank starts, while the coupled varactor nodes and vctrl are still settling, and moves it to the set control voltage along the band's slope. Against runs read after 65 ns its frequencies read up to about 12 MHz high and its reach about 5 MHz large (doc/notes/vco-control-settling.md), so the gain at fast reads 198 MHz/V where the settled runs give 193. Hand runs of the settled oscillator give a reach on the locking bands of 41.3 MHz up and 39.8 MHz down at slow.

The loop bench's settling run starts with the pump on at its operating point, because a pump released just before the step was still coming up and the model's step then missed by up to 51% at slow (doc/notes/loop-model-agreement.md). Its ten-cycle runs still release the pump 1 ns after the first div_out edge, so their responses to an early and a late reference are made with a pump that is still settling, most of all at slow.

The following rows and parts are open and stand in `signoff/pending` with their reasons: duty_sigma, whose mismatch bench is not built because its ten samples would cost about 4.7 hours of CPU, the flow rows, the timing core's layout, the retune run, the datasheet, the layout fault, the failures that `make crossings` found (doc/notes/crossings.md), the CPU of the sign-off run, and the lesser items of the oscillator, loop and restorer benches listed there. duty_accuracy is met on the schematic at every corner, and will be judged again on the extracted timing core once that is drawn.

The run of `.ci/run` at commit d8a58b1 took 97 minutes of wall time on 8 cores and 436 minutes (7.3 hours) of CPU, build and tests included, against the 3 hours allowed for sign-off. Its largest parts are bench duty (148 minutes over the three corners, about 580 ns of the restorer at a 10 ps step at about 5 s of CPU a simulated ns), bench loop (114 minutes), bench model (59 minutes), and the pump fault, which runs bench model again at every corner (about an hour). Benches vco, pump and div, the logic bench and the other two faults take the remaining 55 minutes or so. On a 2-core machine the run would exceed CI's 2 hours, and the overrun stands in `signoff/pending`. That run ended SIGNOFF FAIL, because the pump fault's model run stopped on a failed measure instead of printing a bandwidth (its lag at lock doubles, and the detector overlap run ended before the fourth dn edge). The overlap run now lasts 40 ns (commit 4a0d84b), and the faults were started again on a clean clone of that commit with `signoff run signoff/lapel.toml --only faults`. That run was stopped before it ended. The pump fault's model runs had then printed a bandwidth of 0.817 MHz at tt and 0.796 MHz at slow, under the 1.3 MHz floor, and the run at fast, the unpatched reference runs and the verdict had not been reached, so no full CI run of that commit is on record.

The duty bench judges both inputs on one detection made at the 30% input, because REF's high time is one input period whatever the input duty. Detection at a 70% input, the four forced trim codes and a 50% input at codes 5 and 11 run in `make duty-sweep` (doc/notes/duty-sweep.md). Every code reads 0.4 to 1.1 points low at tt, because the set and reset path correction is measured at one period and applied to every code.

## Commands

The project needs these tools on the path: `signoff` (the project's sign-off), ngspice 45 with its XSPICE Icarus bridge, Icarus Verilog, Verilator, Yosys, g++ with C++17, GNU make, and the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`.

| Command | What it does |
|---|---|
| `make signoff` | builds the measurement tool, the loop model and the logic bench, and runs `signoff run signoff/lapel.toml`, every bench at the tt, slow and fast corners; this is the main job |
| `make test` | the tests of the measurement code (signals with known answers, and garbled or truncated files that must fail), the self-checking Icarus tests of the logic, and the loop model's tests (a linear loop with a closed-form bandwidth and phase margin, a phase step of known sign, and missing or garbled parameter files that must fail) |
| `make logic` | the logic bench alone, into `build/logic` |
| `make plots PARAMS_TT=... VCO_TT=... VCO_SLOW=... VCO_FAST=...` | the plots in `doc/plots/`: the tuning curves from bench vco's run folders at the three corners, and the lock transient and phase noise from the model bench's parameter file at tt (doc/plots/README.md) |
| `make crossings CROSSINGS_JOBS=2` | the shortest bench of every block at the crossings of the ranges (ss at 1.14 V and -40 °C, ff at 1.14 V and 125 °C, ss with bcs passives, ff with wcs passives); results in doc/notes/crossings.md |
| `make duty-sweep DUTY_CORNER=tt` | the duty bench's longer cases outside sign-off: detection at a 70% input, the four forced trim codes, and a 50% input at codes 5 and 11; results in doc/notes/duty-sweep.md |

`.ci/run` installs what it uses, builds everything, runs `make test` and then `signoff run` on each configuration in `signoff/`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every row not met and every part of the specification not built yet.

## Repository

| Folder | Contents |
|---|---|
| circuits | one block a file, hand-written ngspice subcircuits with a reason for each size; `mmd.sp` and the `dcc_` level files assemble leaf cells |
| benches | ngspice decks of the blocks, and the command benches `model/`, `loop/`, `duty/` and `logic/` |
| rtl | synthesisable SystemVerilog: registers, start-up, band search, lock detector, the modulator, the duty-cycle sequencer and the top that holds them (register table in doc/registers.md) |
| model | the C++17 loop model, `build/bin/lapel_model`, an event-driven loop around the Verilated logic (model/README.md) |
| measure | C++17 measurement code, `build/bin/lapel_measure` |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | tests of the measurement code, the logic and the model, their inputs in `tests/cases/`, and the deliberate faults in `tests/faults/` |
| doc | design review, register table, design notes (`doc/notes/`, one a failure met, with cause and fix) and the model's plots with their generator (`doc/plots/`) |
