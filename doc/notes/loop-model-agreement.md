# Model against the settling run after a phase step

Bench loop compares the settling run (transistor ref_buf, pfd, pump, bias_gen and loop_filter around the fitted oscillator stand-in) with `lapel_model step` from the same start, each normalised to its own step and settled mean. The largest difference is 16.9% at tt, 51.0% at slow and 25.3% at fast, against the 20% of row model_agreement (`signoff sim` of bench loop at each corner, 2026-12-21, commit 375a583, schematic).

## What differs

The trajectories were read from the three runs' `settle/loop.data` with the measurement code's own phase trajectory, beside the model's `model_step.txt`.

| Time after the step, µs | tt run | tt model | slow run | slow model | fast run | fast model |
|---|---|---|---|---|---|---|
| 0.064 | 0.91 | 0.80 | 0.96 | 0.84 | 0.76 | 0.75 |
| 0.128 | 0.61 | 0.46 | 0.93 | 0.56 | 0.23 | 0.39 |
| 0.192 | 0.22 | 0.18 | 0.82 | 0.28 | -0.12 | 0.11 |
| 0.320 | -0.27 | -0.12 | 0.21 | -0.05 | -0.25 | -0.15 |
| 0.512 | -0.22 | -0.15 | -0.27 | -0.15 | -0.15 | -0.15 |
| 0.768 | -0.08 | -0.09 | -0.14 | -0.09 | -0.08 | -0.09 |

Both settle to the same tail after about 0.6 µs. At slow the transistor loop barely moves for the first 0.13 µs (16 reference cycles) and then overshoots more than the model. At tt it starts later and overshoots more. At fast it responds faster than the model.

The two steps also differ in size. The run starts 0.93 ns from its settled lead at slow (0.92 ns at tt, 0.90 ns at fast), the model 0.79 ns (0.78 ns at tt and fast), although both are asked for 1 ns from the lead that the bench assumes.

## Probable cause

The bench sets the reference 0.96 ns plus 1 ns late against the fitted start, so the step takes the detector from its settled lead of about 0.93 ns to about zero. There up and down overlap for the whole reset time, and the bleed alone sets the net charge in the model. In the transistor pump the overlapping pulses also carry the switches' charge injection and the mirrors' settling, which grow at slow. The model takes the pump as its dc currents and the detector's reset time, so it has none of this. That fits the slow start at slow and the faster response at fast, but it has not been shown by a run.

## Status

Not mended. The row stands in the pending list with these figures. A pump bench run that measures the net charge per cycle against phase error near zero at each corner, and a model pump that takes it, would test the cause.
