# Divider bench without an operating point at slow and cold

## What failed

At slow_cold (ss, 1.14 V, -40 °C) every run of bench `div` failed gmin and source stepping and fell back on ngspice's transient operating point. In the run that alternates 21 and 26 that failed as well (time step too small at ibiasalt), so the run had no data, and signoff voided the deck. The same fallback was taken, and happened to succeed, at other corners.

## Cause

The TSPC cells of the mmd hold their state on floating nodes while the clock stands still, and the toggle flop that sets p is bistable, so the dc problem has no unique solution. In the failed search some floating nodes of the TSPC cells sat at -0.7 V to 1.9 V.

## Fix

Each of the three runs now starts from zero (`uic`) with the supplies ramped from 0 V to vdd in 0.5 ns while the clock already runs. The divider powers up in an arbitrary state, and at fast_hot the first whole output cycle after the ramp counted 11 input periods. The counts are therefore taken over output cycles 3 to 11, and each run lasts one output period longer than before (57 ns, 101 ns and 79 ns), which adds about 10% of CPU.

## Run

Bench `div` (benches/div.sp) at slow_cold, fast_hot, ss_bcs and ff_wcs with `make crossings CROSSINGS_BENCHES=div`, and at tt, slow and fast with signoff/lapel.toml, at commit 9bc6d34, schematic.
