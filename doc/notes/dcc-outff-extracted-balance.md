# Output flop balance after extraction

## What failed

The schematic of dcc_outff had set to out and rst to out within 5 ps of each other, but the extracted cell as first drawn did not. At code 8 the set path trailed the reset path by 10.5 ps at tt, 28.3 ps at slow and 7.0 ps at fast, and at slow the set delay at code 11 was 14.7 ps longer than at code 8. The skew shortens every output pulse, and the restorer's path check cannot see it, because that check compares `set` and `rst` at the flop's inputs.

## Cause

The wiring loaded the set edge more than the reset edge.

- The series nodes of both pull-down stacks (`c`, `e`, `h`) ran on channel tracks and carried 4.0, 4.5 and 3.7 fF. The set edge discharges two of them and the reset edge one.
- `rq` carried 10.8 fF over 10.5 um, because `xrn4` sat at the far end of the n row. After a reset it is recharged through `xrp4` alone, and at code 11 the next set edge came before it was back at the rail, so that `xn6` was still weak.
- `qb` ran beside `n2` with 1.9 fF between them. When the reset fires with the set line high (code 5), the clear pulls `n2` down while `qb` rises.

## Fix

In the layout, `c`, `e` and `h` are metal 2 straps under the n row (1.1, 1.3 and 1.4 fF). The set stack is placed in the order `xn4`, `xn5`, `xn6`, with `xrn4` next to `xn6`, so that `rq` falls to 9.1 fF. `qb` runs on the second row, away from `n2`. The cell keeps its width of 26.45 um, its height of 10.91 um and its ports.

In the schematic the set stack is widened and the reset pull-up made stronger:

| Device | Before | After |
|---|---|---|
| xn4 | 1.5 um, 2 fingers | 2.0 um, 2 fingers |
| xn5 | 1.5 um, 2 fingers | 2.1 um, 2 fingers |
| xn6 | 1.5 um, 2 fingers | 2.25 um, 2 fingers |
| xdm | 0.9 um | 0.3 um |
| xpr | 3 um, 2 fingers | 4.5 um, 3 fingers |
| xrp4 | 1 um | 1.6 um |

`xn5` and `xdm` together keep 2.4 um of gate on the set line, so that both lines still load the fine cells with 5.1 um of gate.

## Results

Set to out and rst to out at code 8 in ps, and the largest shift of either delay at codes 5 and 11 from its code 8 value, on the extracted cell:

| Corner | Before | After | Shift before | Shift after |
|---|---|---|---|---|
| tt | 250.3 / 239.8 | 219.8 / 219.6 | 4.3 | 3.4 |
| slow | 364.0 / 335.6 | 312.3 / 311.4 | 14.7 | 6.6 |
| fast | 180.0 / 173.0 | 158.5 / 158.7 | 3.8 | 1.8 |

Every case gave zero bad cycles and the same counter sequence as before. The schematic with the new sizes gives 188.6 / 193.2 ps at tt, 263.2 / 266.0 ps at slow and 139.0 / 142.8 ps at fast, with shifts of 3.9, 3.0 and 3.0 ps.

The slow corner still misses the 5 ps shift. Its 6.6 ps is the reset at code 5, which fires while the set line is high. `qb` then also charges `c` and `e` through `xn4` and works against the set stack until `rq` turns `xn6` off. A wider `xpr`, a narrower `xn6`, a faster clear of `n2` and a wider reset stack each moved that shift by less than 1.5 ps.

## Runs

benches/dcc/outff.sp through `signoff sim` at tt, slow and fast, on the extracted cell (a configuration of kind `analog` holding dcc_outff with its layout) and on the schematic, at commit cadca95 with this schematic and the revised `draw_outff`. The coincident-edge cases of dcc-outff-coincident-edges.md were not run again.
