# Frequency read before the control node settles

## What failed

Read 4 to 5.5 ns after start-up, the frequency at band 7 was 11 to 12 MHz above its settled value at vdd/2 and 4 to 6 MHz above it at 0.3 V, at each corner. The reach read that way is about 5 MHz too large.

## Cause

When the tank starts, the varactors' mean charge shifts. That pulls vctrl through R3 (10 kohm) against C3 and the varactor load (about 2 pF), and pulls the coupled varactor nodes through their 1 kohm bias, so the frequency settles with a time constant of about 27 ns.

## Fix

The frequency must be read after the control node settles. Read at 60 to 65 ns the error is at most 1.2 MHz, and at 100 ns at most 0.3 MHz, against a run of 200 ns.

| Corner, band 7 | Control (V) | 4 to 5.5 ns | 20 to 25 ns | 40 to 45 ns | 60 to 65 ns | 100 to 105 ns |
|---|---|---|---|---|---|---|
| tt | 0.3 | +6.0 | +3.1 | +1.5 | +0.7 | +0.2 |
| tt | 0.6 | +11.9 | +5.8 | +2.5 | +1.1 | +0.2 |
| slow | 0.3 | +6.2 | +3.4 | +1.7 | +0.8 | +0.1 |
| slow | 0.57 | +10.7 | +5.9 | +2.8 | +1.2 | +0.2 |
| fast | 0.3 | +4.4 | +2.1 | +1.1 | +0.6 | +0.3 |
| fast | 0.63 | +12.0 | +5.2 | +2.1 | +0.9 | +0.3 |

Errors are in MHz against 190 to 200 ns.

## Run

Hand run `runs/settle_final` in `/tmp/lapel_runs/osc` (200 ns from the operating point, vctrl behind 10 kohm), schematic.
