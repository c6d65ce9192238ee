# One-shot pulse width

## What failed

The pulse width was bounded on both sides while the output flop used the line levels. The first one-shot, three delay inverters each loaded with 3.9 fF of MIM capacitance, gave 342 ps at tt and 376 ps at slow, too close to the 390 ps at which the reset of code 11 overlaps the next set. One minimum MIM capacitor brought it to 212 ps at tt, which cannot follow the trim. A pulse of two coarse delays followed the trim but was 182 ps at tt, trim 0, and reached `rst` as a 1 ps runt behind two loaded fine cells. A pulse of four coarse delays would have kept both lines high across each other's edges at slow, trim 0, with a 50 % input.

## Cause

A pulse carried down the line narrows or widens at every cell, and the old output flop read the line levels, so the width had to survive the narrowing and still end before the other line's next edge.

## Fix

The lines now carry the rising edge, and the output flop acts on rising edges only (dcc-outff-edge-reset.md), so the width only has to reach the flop at full swing and end before the next rising edge. The one-shot gives clk and not(clk delayed by three copies of dcc_coarse with their trim loads). The last copy drives only an inverter and is a little faster than a line cell, so the pulse stays under three coarse delays.

| Trim code | 0 | 1 | 2 | 3 |
|---|---|---|---|---|
| Pulse at tt | 260 ps | 308 ps | 351 ps | 396 ps |
| Pulse at slow | 363 ps | 430 ps | 492 ps | 541 ps |
| Pulse at fast | 190 ps | 227 ps | 261 ps | 296 ps |

Three line cells take 270 ps at tt, trim 0, and 423 ps at trim 3. At tau_c of 124 ps (tt, trim 2) the pulse is 351 ps, under the 375 ps limit. At slow the trim search stops at trim 0 (363 ps). At tt and slow the pulse widens on its way to the output flop, by about 26 ps on the shortest path. At fast and at ff, 1.14 V, 125 °C it narrows, and the fine cells restore it (dcc-reset-pulse-crossings.md).

The figures above are from commit ce7f417, after the trim loads were split into nmos and pmos halves, which took 2 to 9 ps off the pulse at trims 1 to 3.

## Runs

Hand runs of a five-cell coarse chain with the one-shot beside it at tt, and benches/dcc/paths.sp at tt, slow and fast at commit ce7f417 for the table, schematic. The earlier figures are from the first landing and its review.
