# Set edge slowed after a reset with the set line low

## What failed

On the output flop bench the set delay was 194.6 ps when the set line was still high at the reset edge and 208.7 ps when it was low. The storage node `qb` sat at 1.43 V before the next set edge in the second case.

## Cause

With the set line low the reset leaves `qb` floating high, since `xp4` is on only once the evaluate node has been cleared. At the end of the reset pulse `rq` rises and lifts `qb` over vdd through the gate-drain capacitance of `xpr`, and the set edge must then discharge the extra charge.

## Fix

A keeper holds `qb` at vdd while the output is low. A plain minimum keeper (gate on `q`) fought the set edge and slowed it by 30 ps, so the keeper is in series with a PMOS on `set` and lets go as the set edge starts. The spread between the two cases is now 2.6 ps.

## Run

Hand runs of benches/dcc/outff.sp at tt and of a copy that prints the internal nodes before the set edge, schematic.
