# Reset pulse lost at fast on the longest setting with trim 3

## What failed

In benches/dcc/paths.sp at fast, the longest setting (tap 15, three fine loads, half step) at trim 3 gave no reset edge. The one-shot's 304 ps pulse was 207 ps at tap 15 and 206 ps after MUX2, then 182, 145 and 51 ps after the three loaded fine cells, and the last reached only 0.73 V. At trims 0 to 2 the same setting kept 136 to 149 ps at `rst`, and every other case of the bench passed at fast.

## Cause

At fast a cell's rising output edge is slower than its falling edge, so a pulse narrows at each cell. The trim and step loads are NMOS gate capacitors, which have their full capacitance only above threshold, and the threshold is highest at -40 °C. On a chain at fast a coarse cell narrows a pulse by about 1.5 ps at trim 0 and 7 ps at trim 3, and a fine cell with its full step on at trim 3 by 17 to 29 ps, more as the pulse gets narrower. At tt the same cells widen a pulse by a few ps.

## Fix

The trim and step loads are now split into equal nmos and pmos halves, and every fine cell holds a narrowed pulse for a least width, as described in dcc-reset-pulse-crossings.md. At fast, trim 3, the longest setting now reaches `rst` 215 ps wide at full swing, and benches/dcc/paths.sp at fast has no missing edge at commit ce7f417.

## Runs

benches/dcc/paths.sp at fast, a copy of it that prints the width at each stage of the path, and a chain of one coarse cell, three fine cells and three coarse cells at fast with the loads as drawn and split, schematic.
