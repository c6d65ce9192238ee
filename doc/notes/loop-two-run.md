# Closed loop by two runs

Bench `loop` (`benches/loop/run.sh`) closes the loop in ngspice at every corner by the specification's two-run path. A transistor settling run would take hours (`loop-timing.md`), so the settling run has behavioural oscillator and dividers fitted at the run's own corner, and every other block in it is transistors. Ten reference cycles on transistors alone, started in lock from the settled state, then show the divider count and the sign of the correction. Every run uses the corner's `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, one ngspice thread and `method=trap`.

## Runs

| Run | Deck | Blocks | Length | Gives |
|---|---|---|---|---|
| oscillator | `benches/vco.sp`, whole | vco, vco_buf | every band | band, fit of f(vctrl) |
| oscillator_load | `oscillator_load.sp` | vco, vco_buf | AC at 1 MHz | varactor load on vctrl |
| settle_start | `settle.sp` | as settle | 20 ns, pump off | stand-in's first div_out edges, reference buffer delay |
| settle | `settle.sp` | ref_buf, pfd, pump, bias_gen, loop_filter; fitted stand-in | 3 µs | lock_error_ps, settled vctrl, detector lead |
| start | `loop.sp` | every block | 20 ns, pump off | div_out edges, oscillator frequency at the settled vctrl |
| advance, retard | `loop.sp` | every block | ten cycles from pump release | count_errors, correction_sign |

The channel is N = 25 + 370005/2^20 = 25.352864, which keeps all three accumulators active. The modulator runs in Icarus through d_cosim in every loop run.

## Fit

The oscillator bench runs whole at the corner, with its own model and cell lines replaced by the corner's header and netlist. The band whose frequency at vdd/2 lies nearest N times 125 MHz is chosen. Its frequencies at 0.3 V, vdd/2 and vdd - 0.3 V and its gain at vdd/2 fix a cubic in vctrl, which straight lines continue outside the window. The bench fails if the cubic falls anywhere in the window or the band does not reach the target. The preset vctrl is the cubic's root at the target.

The divider's delay is not fitted. It only shifts div_out by a constant, which `lock_error_ps` removes with the mean, and the ten-cycle runs take their phase relation at the detector's inputs.

## Stand-in

`oscillator_phase.sp` carries the oscillator's phase in cycles on a node (one volt a cycle) and has no RF waveform, so the time step follows the detector and pump edges. The phase integrates f(vctrl) from the fit. The feedback count `loop_feedback_count` (`feedback_count.sv`) holds the modulator and the running total of oscillator cycles at which the next div_out edge is due. It adds 16 + p after each edge, with the code produced at that edge, as `circuits/mmd.sp` does. Sixteen dac bridges with equal ramps turn the total into a voltage, and div_out rises when the phase passes it, through a tanh and a kit `sg13g2_buf_2` into the transistor detector. A second comparator three cycles later clocks the total on, which ends the div_out pulse about 1 ns after its edge.

The stand-in loads the filter with the varactor capacitance from run oscillator_load, and bias_gen with copies of the tail and CML bias diodes. The lane and word dividers have no clock without an RF waveform, so they are left out of the settling run, and nothing that they load feeds back into the loop.

## Settling run

The reference is a 0.8 V pulse from 50 Ω into the transistor ref_buf. The pump is released 1 ns after the first div_out edge, because the detector can start with up set (`loop-pfd-power-up.md`). The second reference edge leads the second div_out edge by 0.96 ns plus the 1 ns phase error, where 0.96 ns is the plan's lock lead (12 µA of bleed against 100 µA over 8 ns). The maximum step is 50 ps. `LOOP_SETTLE_STOP` shortens the run for hand runs, and 20 µs is the most that the 16-bit count holds.

`lock_error_ps` is the largest deviation of the oscillator's edges from an ideal clock at N times the reference, mean removed, over the last 64 reference cycles (`lapel_measure lock --osc-phase`). The edges are the times at which the phase node passes whole cycles. The run also prints when every later 64-cycle window first stays within 20 ps, and the mean vctrl and detector lead over its last 64 cycles.

The maximum step was checked at tt over the first 600 ns against a run at 12.5 ps. The phase at the reference edges differed by at most 5.0, 14.5, 40 and 64 ps at 25, 50, 100 and 200 ps. Over 3 µs the 25 ps and 50 ps runs gave lock errors of 3.06 and 3.88 ps, for 383 and 285 s of CPU (hand runs of the settling deck at tt on the circuits of commit a077121, kept outside the repository).

## Ten-cycle runs

The transistor runs use the band from the fit and every block of the cell list, with `circuits/mmd.sp` for the divider and the oscillator bench's current kick to start the tank. Run start (pump off) gives the first div_out edges and the oscillator's frequency at the settled vctrl. The oscillator in the loop runs faster than the fit predicts (`loop-oscillator-in-loop.md`), so runs advance and retard start from the settled vctrl less that frequency error over the fitted gain. Their second reference edge leads the second div_out edge by the settled lead plus or minus 1 ns.

| Figure | Definition |
|---|---|
| `count_errors` | Divider cycles over both runs, ten each from the first div_out edge, whose count of `clk` edges differs from 16 + p. The code is read at each interval's closing edge (`lapel_measure counts --latency -1`), because `circuits/mmd.sp` reads p late in the interval that p sets. |
| `correction_sign` | 1 when vctrl, as one-period means, rises more over the ten cycles with the early reference than with the late one, else 0. Both runs share the start and the modulator sequence, so the difference is the offset's own effect. |

## Figures

The bench prints each figure after a line naming the run that made it, and exits non-zero when a simulation fails (an ngspice error, a failed meas, or a co-simulation step back) or a figure cannot be read.

| Figure | Run | Meaning |
|---|---|---|
| `lock_error_ps`, `lock_rms_ps` | settle | peak and RMS deviation over the last 64 cycles |
| `settle_time_us` | settle | start of the first 64-cycle window after which all hold 20 ps (printed only if one does) |
| `vctrl_settled_v`, `lead_ps` | settle | mean vctrl and detector lead over the last 64 cycles |
| `count_errors`, `correction_sign` | advance, retard | as above |
| `vctrl_preset_v` | start | vctrl preset of runs advance and retard |
| `band`, `vctrl_fit_v`, `gain_fit_mhz_v` | oscillator | chosen band, preset vctrl and gain there |
| `vctrl_load_pf` | oscillator_load | varactor load on vctrl, oscillator stopped |
| `fit_error_mhz` | start | transistor oscillator less the fit at the settled vctrl |
| `cpu_s` | all | CPU time summed over every run |

## Results

Bench `loop` through `signoff sim signoff/lapel.toml loop --corner CORNER`, schematic. The settling figures come from the transistor ref_buf, pfd, pump, bias_gen and loop_filter around the fitted behavioural stand-in, and the count and correction figures from every block as transistors.

| Figure | Run | tt | slow | fast |
|---|---|---|---|---|
| lock_error_ps | settle | 6.41 | 3.70 | 3.85 |
| lock_rms_ps | settle | 3.14 | 1.32 | 1.60 |
| settle_time_us | settle | 0.875 | 0.75 | 1.25 |
| vctrl_settled_v | settle | 0.672 | 0.591 | 0.695 |
| lead_ps | settle | 1006 | 936 | 1069 |
| count_errors | advance, retard | 0 of 20 | 0 of 20 | 0 of 20 |
| correction_sign | advance, retard | 1 | 1 | 1 |
| vctrl change, early and late reference | advance, retard | +205, -118 mV | +154, -84 mV | +107, -141 mV |
| band | oscillator | 10 | 7 | 13 |
| vctrl_fit_v | oscillator | 0.672 | 0.591 | 0.695 |
| gain_fit_mhz_v | oscillator | 178.6 | 195.8 | 163.4 |
| vctrl_load_pf | oscillator_load | 0.964 | 0.991 | 1.069 |
| fit_error_mhz | start | +20.0 | +19.2 | +23.5 |
| cpu_s | all | 1270 | 957 | 1373 |

Every divider interval counted 24 to 26 oscillator cycles. Run time is in `loop-timing.md`. The runs were `signoff sim signoff/lapel.toml loop` at each corner on commit a077121.
