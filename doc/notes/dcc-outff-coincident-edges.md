# Output flop with coincident set and reset edges

## What failed

In benches/dcc/paths.sp the shortest setting (tap 0, no loads) brings the reset edge 3 to 4 ps after the set edge. The output flop's reset nodes then sat between the rails for most of a period, and the output gave pulses of 500 to 1100 ps instead of none or a full period.

## Cause

A reset edge that arrives while the output is low fires the reset flop and clears it at once, because the clear follows `qb`. A set edge a few ps earlier pulls `qb` low during that clear and stops it halfway. The reset flop's evaluate node is left partly discharged, with both of its output devices on, until the reset line falls.

## Fix

No change is needed in operation. In RUN the codes put more than 300 ps between the two edges either way, and in CAL the flop's data is low, where coincident edges resolve to the rails within the reset pulse. The flop's response to the spacing at tt:

| Reset edge after the set edge | Output |
|---|---|
| -50 ps | high until the next reset, width within 1 ps |
| -20 and 0 ps | high until the next reset, 16 and 54 ps short |
| +5 and +10 ps | wrong width, reset nodes between the rails |
| +20 to +80 ps | no pulse |
| +120 to +200 ps | pulse within 6 ps of the spacing |

## Runs

Hand runs of copies of benches/dcc/outff.sp at tt with the spacing stepped and with the data low, schematic.
