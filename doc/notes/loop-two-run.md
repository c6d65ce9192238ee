# Closed loop by two runs

Bench `loop` (`benches/loop/run.sh`) closes the loop in ngspice at every corner by the specification's two-run path. A transistor settling run would take hours (`loop-timing.md`), so the settling run has behavioural oscillator and dividers fitted at the run's own corner, and every other block in it is transistors. Ten reference cycles on transistors alone, started in lock from the settled state, then show the divider count and the sign of the correction. Every run uses the corner's `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, one ngspice thread and `method=trap`.

## Runs

| Run | Deck | Blocks | Length | Gives |
|---|---|---|---|---|
| model | `benches/model/run.sh`, the loop's keys | vco, vco_buf and the other blocks alone | as that bench | band, fit of f(vctrl) |
| oscillator_load | `oscillator_load.sp` | vco, vco_buf | AC at 1 MHz | varactor load on vctrl |
| start | `loop.sp` | every block | 45 ns, reference held low, pump off | first div_out edge, oscillator against the fit once settled |
| settle_start | `settle.sp` | as settle | 20 ns, pump off | stand-in's first div_out edges, reference buffer delay |
| settle | `settle.sp` | ref_buf, pfd, pump, bias_gen, loop_filter; fitted stand-in | 3 µs | lock_error_ps, settled vctrl, detector lead, the state that starts the transistor runs |
| hold, advance, retard | `loop.sp` | every block | ten cycles from the settled state | count_errors, correction_sign, drift, reference period |

The channel is N = 25 + 370005/2^20 = 25.352864, which keeps all three accumulators active. The modulator runs in Icarus through d_cosim in every loop run.

## Fit

The oscillator bench runs whole at the corner, with its own model and cell lines replaced by the corner's header and netlist. The band whose frequency at vdd/2 lies nearest N times 125 MHz is chosen. Its frequencies at 0.3 V, vdd/2 and vdd - 0.3 V and its gain at vdd/2 fix a cubic in vctrl, which straight lines continue outside the window. The bench fails if the cubic falls anywhere in the window or the band does not reach the target. The preset vctrl is the cubic's root at the target.

The divider's delay is not fitted. It only shifts div_out by a constant, which `lock_error_ps` removes with the mean, and the ten-cycle runs take their phase relation at the detector's inputs.

## Stand-in

`oscillator_phase.sp` carries the oscillator's phase in cycles on a node (one volt a cycle) and has no RF waveform, so the time step follows the detector and pump edges. The phase integrates f(vctrl) from the fit. The feedback count `loop_feedback_count` (`feedback_count.sv`) holds the modulator and the running total of oscillator cycles at which the next div_out edge is due. It adds 16 + p after each edge, with the code produced at that edge, as `circuits/mmd.sp` does. Sixteen dac bridges with equal ramps turn the total into a voltage, and div_out rises when the phase passes it, through a tanh and a kit `sg13g2_buf_2` into the transistor detector. A second comparator three cycles later clocks the total on, which ends the div_out pulse about 1 ns after its edge.

The stand-in loads the filter with the varactor capacitance from run oscillator_load, and bias_gen with copies of the tail and CML bias diodes. The lane and word dividers have no clock without an RF waveform, so they are left out of the settling run, and nothing that they load feeds back into the loop.

## Settling run

The reference is a 0.8 V pulse from 50 Ω into the transistor ref_buf. The pump is on at its operating point from the start, and the detector resets on its first edge pair before the pump has moved vcp (`loop-model-agreement.md`). The second reference edge leads the second div_out edge by 0.96 ns plus the 1 ns phase error, where 0.96 ns is the plan's lock lead (12 µA of bleed against 100 µA over 8 ns). The maximum step is 50 ps. `LOOP_SETTLE_STOP` shortens the run for hand runs, and 20 µs is the most that the 16-bit count holds.

`lock_error_ps` is the largest deviation of the oscillator's edges from an ideal clock at N times the reference, mean removed, over the last 64 reference cycles (`lapel_measure lock --osc-phase`). The edges are the times at which the phase node passes whole cycles. The run also prints when every later 64-cycle window first stays within 20 ps, and the mean vctrl and detector lead over its last 64 cycles.

The maximum step was checked at tt over the first 600 ns against a run at 12.5 ps. The phase at the reference edges differed by at most 5.0, 14.5, 40 and 64 ps at 25, 50, 100 and 200 ps. Over 3 µs the 25 ps and 50 ps runs gave lock errors of 3.06 and 3.88 ps, for 383 and 285 s of CPU (hand runs of the settling deck at tt on the circuits of commit a077121, kept outside the repository).

## Ten-cycle runs

The transistor runs use the band from the fit and every block of the cell list, with `circuits/mmd.sp` for the divider. They go on from the settling run's last whole edge pair (`loop-ten-cycle-state.md`). The settling run saves every node of ref_buf, bias_gen, pfd, pump and loop_filter that holds state, and the nets between them, and prints them at three times. Each run takes one of these as initial conditions, with its reference source started at the same phase and the pump on. The modulator takes the state that the settling run's modulator had there (`loop_modulator` and `loop_modulator_state` in `feedback_count.sv`), so the code sequence goes on unchanged.

The transistor oscillator runs slightly off the fit that the stand-in uses, so the transistor loop would lock at another vctrl than the stand-in loop. Run start reads the oscillator from 30 to 45 ns against the fit (`fit_error_mhz`). No node of the ten-cycle runs is moved by that error, so they start from a state that the settling run reached.

The transistor loop needs its first div_out edge inside one reference period of the start, because the detector must see no reference edge without a div_out edge. `loop_modulator` therefore holds p at 0 until that edge, so that the first interval counts 16 cycles, and the tank starts from a 30 mV imbalance. Run start, with the reference held low and the pump off, gives the time of that edge. The states are then taken where the settling run's reference stood that time, less the last pair's lead, before the pair's reference edge. Runs advance and retard take theirs 1 ns later and earlier, so that their first reference edge comes 1 ns early or late.

| Figure | Definition |
|---|---|
| `count_errors` | Divider cycles over the three runs, ten each from the first div_out edge, whose count of `clk` edges differs from 16 + p. The code is read at each interval's closing edge (`lapel_measure counts --latency -1`), because `circuits/mmd.sp` reads p late in the interval that p sets. |
| `drift_mv` | Change of vctrl in run hold, as one-period means, from the period that holds the first edge pair to the period ten cycles on. |
| `response_advance_mv`, `response_retard_mv` | The same change in runs advance and retard, less the drift. |
| `correction_sign` | 1 when the early reference raises vctrl and the late one lowers it, each against the drift, else 0. |
| `ref_period_error_ps` | Largest difference of the reference buffer's output period from 8 ns, over every cycle of the three runs from the first. |

## Figures

The bench prints each figure after a line naming the run that made it, and exits non-zero when a simulation fails (an ngspice error, a failed meas, or a co-simulation step back) or a figure cannot be read.

| Figure | Run | Meaning |
|---|---|---|
| `lock_error_ps`, `lock_rms_ps` | settle | peak and RMS deviation over the last 64 cycles |
| `settle_time_us` | settle | start of the first 64-cycle window after which all hold 20 ps (printed only if one does) |
| `vctrl_settled_v`, `lead_ps` | settle | mean vctrl and detector lead over the last 64 cycles |
| `count_errors`, `correction_sign`, `drift_mv`, `response_advance_mv`, `response_retard_mv`, `ref_period_error_ps` | hold, advance, retard | as above |
| `band`, `vctrl_fit_v`, `gain_fit_mhz_v` | model | chosen band, preset vctrl and gain there |
| `vctrl_load_pf` | oscillator_load | varactor load on vctrl, oscillator stopped |
| `fit_error_mhz` | start | transistor oscillator less the fit at the preset vctrl, from 30 to 45 ns |
| `cpu_s` | all | CPU time summed over every run |

## Results

Bench `loop` through `signoff sim signoff/lapel.toml loop --corner CORNER`, on the commit that follows 0bf2c4f and takes its preset correction out, schematic. The settling figures come from the transistor ref_buf, pfd, pump, bias_gen and loop_filter around the fitted behavioural stand-in, and the count and correction figures from every block as transistors.

| Figure | Run | tt | slow | fast |
|---|---|---|---|---|
| lock_error_ps | settle | 4.52 | 5.86 | 3.46 |
| lock_rms_ps | settle | 1.93 | 3.13 | 1.83 |
| settle_time_us | settle | 1.0 | 0.875 | 1.0 |
| vctrl_settled_v | settle | 0.619 | 0.673 | 0.658 |
| lead_ps | settle | 937 | 910 | 947 |
| model_error_pct | settle | 7.76 | 6.71 | 7.78 |
| count_errors | hold, advance, retard | 0 of 30 | 0 of 30 | 0 of 30 |
| correction_sign | hold, advance, retard | 1 | 1 | 1 |
| drift_mv | hold | -5.9 | +3.7 | -18.0 |
| response_advance_mv, response_retard_mv | advance, retard | +92.5, -87.3 | +78.5, -77.0 | +104.0, -96.8 |
| ref_period_error_ps | hold, advance, retard | 0.08 | 0.39 | 0.11 |
| band | model | 8 | 6 | 11 |
| vctrl_fit_v | model | 0.619 | 0.673 | 0.658 |
| gain_fit_mhz_v | model | 168.8 | 163.9 | 171.0 |
| vctrl_load_pf | oscillator_load | 2.02 | 1.85 | 1.99 |
| fit_error_mhz | start | +2.70 | +2.62 | +2.65 |
| cpu_s | all | 752 | 698 | 770 |

Every divider interval counted 24 to 27 oscillator cycles. Run time is in `loop-timing.md`.
