# Pump noise set by its replica

## What failed

The first run of bench model at tt gave a jitter estimate of 1.34 ps against the 1.5 ps row, and 1.24 ps of it came from the pump, against the plan's 0.35 ps² for the pump and the filter's resistors together. The pump's output noise with up and down on was 3.3e-22 A²/Hz at 1 MHz and 1.5e-20 A²/Hz at 10 kHz.

## Cause

A `.noise` run of the pump with a per-device summary (benches/model/noise_pump.sp with a noiseless 20 µA reference in place of bias_gen, which changed the noise by 1.5%) put the replica's source and sink (xrup and xrdn) first, ahead of the output sources themselves. The replica was a fifth of the output branch. Its amplifier moves pcp so that the replica's up current follows the replica's down current, noise included, and pcp drives an up source five times larger, so the replica's noise reached the output at 25 times its power.

## Fix

The replica is a full copy of the output branch (100 µA a side), and its Miller cap is 5 pF in place of 1 pF for the replica stage's five times larger gm. This costs 80 µA of supply current.

## Runs

- The same `.noise` deck at tt with the full replica: 1.15e-22 A²/Hz at 1 MHz and 4.9e-21 A²/Hz at 10 kHz, a factor of 2.9 lower.
- Bench pump at tt (`signoff sim`, schematic): mismatch 0.33% in place of 0.66%, reference spur -46.6 dBc in place of -46.7 dBc, and no ringing in the locked run.
