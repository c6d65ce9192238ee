# Reset pulse lost at ff, 1.14 V and 125 °C

## What failed

At ff, 1.14 V and 125 °C with typical passives, benches/dcc/paths.sp gave no pulse at `rst` at the longest setting (tap 15, three fine loads, half step) at any trim code, and none at tap 16 at trim 3. Bench duty at the same corner ended in FAIL, because detection read a period of 58 fine steps at trim 0 and the path check, which runs the reset line at about one period, never saw a reset. At fast the same setting lost its reset edge at trim 3 only (dcc-line-narrowing-fast.md).

## Cause

The line carries a pulse three coarse delays wide, and at ff every stage narrows it. Three effects add up:

- The shared node m of dcc_mux4 carried the 6 µm of gate of the output stage and was pulled down through a stacked 1 µm pair. It took about 140 ps to fall, so a narrowed pulse never took m to the rail, and each mux took 40 to 90 ps off the pulse.
- The trim loads were nmos gate capacitors, which have their full capacitance only above threshold. They slowed the falling edge of a cell node more than the rising one, so at trim 3 a coarse cell narrowed the pulse by 18 ps here and by 7 ps at fast.
- A loaded fine cell narrows a pulse faster the narrower it gets. At fast, trim 3, a 145 ps pulse left the last fine cell as a 51 ps runt.

At tt and slow the same stages widen the pulse by a few ps. At slow, trim 0, both lines reach the output flop at about 390 ps, against the 391 ps window of codes 5 and 11, so a wider one-shot would break the window. The pulse is kept alive along the line instead.

## Fix

Each change is made in a cell that both paths pass through, so the set line carries the same devices as the reset line:

- dcc_mux4 drives its output stage through a 1 µm and a 2 µm inverter, so m carries a quarter of its old load. Each mux gets about 55 ps slower.
- Every trim load in dcc_coarse, dcc_fine and the one-shot's copies is split into an nmos half to vss and a pmos half to vdd. The halves load both edges more alike, and at trim 3 a coarse cell now narrows the pulse by 11 ps at ff, 1.14 V, 125 °C and 3 ps at fast.
- The output stage of dcc_fine holds a pulse high once it has risen, until its own output, delayed through two small inverters, has risen too. A pulse that reaches a fine cell narrowed or short of the rails leaves it at full swing and at least that delay wide. The delay has a trim load of its own, so it grows with the trim code as the cell's load does. At slow, trim 0, it is shorter than the pulse, so a pulse of normal width still ends with the input. The rising edge is driven by the same pull-up as before.

| Node, longest setting, ff, 1.14 V, 125 °C | Trim 0, before | Trim 0, after | Trim 3, before | Trim 3, after |
|---|---|---|---|---|
| one-shot output, ps | 242 | 242 | 391 | 382 |
| tap 15, ps | 168 | 167 | 118 | 221 |
| MUX1 output, ps | 130 | 157 | none | 215 |
| MUX2 output, ps | 43 (0.69 V peak) | 146 | none | 209 |
| fine cells 1 and 2, ps | none | 176, 180 | none | 233, 236 |
| `rst`, ps | none | 197 | none | 271 |

## Steps and delays

The coarse step at trim 0 is unchanged, since the trim loads are switched off there, and the split loads shorten it by 2 % at trim 3 (tt). The fine cell's pull-down under the reset stack is twice the coarse cell's, which slows its node edges, so the fine step grows by 4 to 8 % and tau_c/tau_f falls by about 0.3. The half step stays at 0.53 of the fine step. Every fine cell is about 19 ps slower at tt, and the set path at tt goes from 711 to 877 ps, the same in both lines.

| Corner, trim | tau_c, ps | tau_f, ps | tau_c/tau_f | half step, ps |
|---|---|---|---|---|
| tt, 0 | 89.9 (89.9) | 22.1 (20.5) | 4.06 (4.39) | 11.9 (11.4) |
| tt, 3 | 141.0 (143.6) | 36.2 (34.7) | 3.90 (4.14) | 19.2 (18.1) |
| slow, 0 | 125.3 (125.3) | 32.5 (30.1) | 3.86 (4.16) | 17.1 (16.1) |
| fast, 2 | 93.0 (94.5) | 24.1 (22.9) | 3.86 (4.13) | 12.7 (12.2) |

Figures before the change are in parentheses. tau_c is the mean over taps 1 to 15, tau_f a third of the delay that the three fine loads add on the fine line, and the half step the delay that it adds on the matching line. This measure gives larger ratios than the one in dcc-fine-trim-tracking.md.

## Pulse widths at the output flop

benches/dcc/paths.sp, narrowest of three pulses, 50 % input.

| Corner, trim | Shortest, `set` and `rst`, ps | Longest, `set` and `rst`, ps |
|---|---|---|
| tt, 0 | 287, 287 | 285, 279 |
| slow and ss with bcs passives, 0 | 389, 391 | 387, 385 |
| fast and ff with wcs passives, 2 | 243, 244 | 240, 197 |
| fast and ff with wcs passives, 3 | 271, 272 | 268, 215 |
| ff, 1.14 V, 125 °C, 0 | 214, 215 | 212, 197 |
| ss, 1.14 V, -40 °C, 0 | 414, 415 | 412, 445 |

At the setting of code 11 at slow, trim 0 (tap 6, three fine loads, half step), `set` is 388 ps wide and `rst` 380 ps, 3 and 11 ps under the nominal 391 ps window of codes 5 and 11, where before they were 394 and 400 ps. Against the reset edge as placed at code 5, which the path correction moves earlier at slow, the set line has no margin before or after. At the code 11 settings of the other corners the lines are well inside the window: 290 and 283 ps at tt (tap 9, two loads), 244 and 209 ps at fast (trim 2, tap 8, three loads), and 215 and 200 ps at ff, 1.14 V, 125 °C (tap 9, three loads). At ss, 1.14 V, -40 °C both lines stay wider than the window, as they were before the change (at tap 15, 416 ps at `set` and 470 ps at `rst` before, 412 and 449 ps after). The output flop tolerates this, since it acts on rising edges only (dcc-outff-edge-reset.md).

## Set and reset paths against the setting

Delays from the one-shot's rising edge, in generation with no fine loads and the half step off, at the trim code that each corner chooses. The set path takes 877 ps at tt, 1246 ps at slow and 724 ps at fast at every tap. The excess is the reset path less the set path less the tap's own delay from the line input, that is, how late the reset edge is against the setting.

| Tap | tt, trim 0: tap, reset path, excess, ps | slow, trim 0 | fast, trim 2 |
|---|---|---|---|
| 0 | 0, 881, +4.3 | 0, 1251, +5.7 | 0, 726, +2.3 |
| 1 | 92, 973, +3.9 | 128, 1379, +4.6 | 93, 820, +3.7 |
| 2 | 182, 1061, +2.0 | 253, 1502, +2.3 | 186, 912, +2.1 |
| 3 | 269, 1144, -2.0 | 376, 1619, -2.9 | 277, 1000, -0.2 |
| 4 | 359, 1238, +1.9 | 501, 1749, +2.0 | 370, 1096, +2.4 |
| 5 | 451, 1329, +1.5 | 628, 1875, +0.8 | 464, 1190, +2.1 |
| 6 | 540, 1420, +2.3 | 753, 2001, +1.9 | 557, 1283, +2.8 |
| 7 | 628, 1504, -1.1 | 876, 2119, -2.6 | 648, 1373, +1.2 |
| 8 | 718, 1599, +4.5 | 1001, 2251, +4.5 | 741, 1468, +3.9 |
| 9 | 810, 1689, +3.7 | 1129, 2376, +1.3 | 835, 1561, +3.0 |
| 10 | 899, 1779, +3.9 | 1254, 2501, +1.8 | 928, 1654, +4.6 |
| 11 | 987, 1863, -0.6 | 1376, 2621, -0.1 | 1019, 1743, +1.5 |
| 12 | 1077, 1958, +5.0 | 1502, 2751, +4.5 | 1111, 1839, +4.2 |
| 13 | 1169, 2048, +1.9 | 1629, 2876, +1.6 | 1206, 1932, +2.2 |
| 14 | 1258, 2137, +1.7 | 1754, 2998, -0.4 | 1299, 2026, +3.7 |
| 15 | 1351, 2233, +5.2 | 1882, 3131, +3.7 | 1394, 2121, +3.3 |

In generation the reset edge follows the line's own taps within -3 to +6 ps at every tap and corner, with no trend along the line, and the same run on the cells of commit 8ea09de at tt gives -2.3 to +5.4 ps, so the change leaves the matching as it was. The reset path's lateness of about 11 ps at code 5 and 28 ps at one period in the design review (finding 28) does not show in these paths. It probably lies between them and the period as detection reads it, through the detector buffers and flops, which was not run.

## Runs

| Run | Corners | Commit | Result |
|---|---|---|---|
| benches/dcc/paths.sp | tt, slow, fast, ss 1.14 V -40 °C, ff 1.14 V 125 °C, ss with bcs passives, ff with wcs passives | ce7f417 | no missing edge at any corner, 243 to 285 s of CPU each |
| benches/dcc/paths.sp | ff 1.14 V 125 °C | 8ea09de | 5 missing edges (the failure) |
| copy of paths.sp at each tap, no loads | tt, slow, fast | ce7f417, and 8ea09de at tt | 300 to 390 s of CPU each |
| bench duty, sign-off case | ff 1.14 V 125 °C | ce7f417 | duty error 1.234 points, ready at 144.07 ns, trim 0, period 58 fine steps, correction -0.5 half steps, set 212 to 215 ps and reset 202 to 204 ps wide, 1031 s of CPU |
| bench duty, sign-off case | tt | ce7f417 | duty error 1.606 points, ready at 144.07 ns, trim 0, period 55, set 282 to 287 ps and reset 274 to 289 ps wide, 1060 s of CPU |
| bench duty, sign-off case | slow | ce7f417 | duty error 2.063 points, ready at 176.07 ns, trim 0, period 40, set 341 to 382 ps and reset 333 to 380 ps wide, 1097 s of CPU |

The crossing corners were run as in `make crossings`, from a configuration that includes signoff/lapel.toml. The widths at each stage and the steps come from a copy of paths.sp that runs one setting and prints every node of both paths, on the cells of each commit. All runs are on the schematic with estimated wire loads.
