# Stand-in divider fired at time zero

## What failed

The first start run of the settling deck found its first div_out edge at 37 ps, so the pump was released at 1.04 ns, before any edge pair had reset the detector.

## Cause

The count of cycles at which div_out is due reads 0 until the modulator's reset loads it, and the phase node starts at 0. The comparator therefore sat at its midpoint at the operating point and rose with the first picoseconds of phase.

## Fix

The comparator holds the phase 5 cycles behind the count, so it starts low, and the first edge now comes at the 30th cycle (9.5 ns at tt).

## Run

A hand run of the settling deck's start (benches/loop/settle.sp) on the circuits of commit a077121, tt, transistor ref_buf, pfd, pump, bias_gen and loop_filter with the stand-in.
