# Model against the settling run after a phase step

Bench loop compares the settling run (transistor ref_buf, pfd, pump, bias_gen and loop_filter around the fitted oscillator stand-in) with `lapel_model step` from the same start, each normalised to its own step and settled mean. Row model_agreement allows 20% of the step.

## What failed

With the pump released 1 ns after the first div_out edge, as the settling run then did, the largest difference was 16.9% at tt, 51.0% at slow and 25.3% at fast (`signoff sim` of bench loop at each corner, 2026-12-21, commit 375a583, schematic). The trajectories, read from each run's `settle/loop.data` with the measurement code's own phase trajectory beside the model's `model_step.txt`, show where.

| Time after the step, µs | tt run | tt model | slow run | slow model | fast run | fast model |
|---|---|---|---|---|---|---|
| 0.064 | 0.91 | 0.80 | 0.96 | 0.84 | 0.76 | 0.75 |
| 0.128 | 0.61 | 0.46 | 0.93 | 0.56 | 0.23 | 0.39 |
| 0.192 | 0.22 | 0.18 | 0.82 | 0.28 | -0.12 | 0.11 |
| 0.320 | -0.27 | -0.12 | 0.21 | -0.05 | -0.25 | -0.15 |
| 0.512 | -0.22 | -0.15 | -0.27 | -0.15 | -0.15 | -0.15 |
| 0.768 | -0.08 | -0.09 | -0.14 | -0.09 | -0.08 | -0.09 |

At slow the transistor loop hardly moved for the first 0.13 µs and then overshot more than the model. Both settle to the same tail after about 0.6 µs.

## Cause

The pump was not settled when the step came. It was released 5 ns before the step, and the model starts from a settled pump. A hand run of bias_gen and the pump alone at slow (ss, 1.14 V, 125 °C, wcs passives), with up held on, down off and vcp held at vmid, released the pump at 20 ns. The net current into vcp stayed under 1 µA for 20 ns after the release, reached 14 µA 40 ns after it and 65 µA 60 ns after it, and then moved between 61 and 85 µA for a few hundred ns (74 µA on average from 0.8 to 1 µs, in a hand run on the circuits of commit 07cfd42 whose deck was not kept in the repository). The replica amplifier and the down mirror's gate start from their off state, where the off switch holds pcp at vdd.

A 0.45 µs copy of the slow settling run with the pump on at the operating point followed the model within about 6% of the step over that time (0.51 against 0.56 at 0.128 µs, 0.03 against 0.08 at 0.256 µs).

## Fix

The settling run now has the pump on at the operating point (`pump_settled` in benches/loop/settle.sp), so that its first edge pair meets a settled pump and carries the step, and the comparison starts at that first reference edge.

With that change the largest difference is 7.1% at tt, 6.3% at slow and 7.3% at fast (`signoff sim` of bench loop at each corner, 2026-12-21, schematic). The settling run's lock error over its last 64 cycles moved by under 0.1 ps at tt and slow (4.80 and 5.69 ps). The run's step is 0.95 ns from its settled lead and the model's 0.78 ns, so the two still differ in how far the first edge pair moves the detector from its lead, and the comparison normalises that out.

The ten-cycle transistor runs now start from the settling run's state with the pump on (`loop-ten-cycle-state.md`).

In the product the pump is released in the same way when the band search lets the loop go, so the first 40 to 60 ns of acquisition have little up current at slow. That is 5 to 8 reference cycles of a lock time of about 16.6 µs, and the model's lock time leaves it out.
