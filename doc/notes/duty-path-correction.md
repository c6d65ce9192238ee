# Path correction that follows the code

## What failed

The sequencer checked the set and reset paths at one period and added the result, in half steps, to the setting of every code. The reset path's lateness grows with its delay (about 11 ps at code 5 and about 28 ps at one period at tt), so the correction made at one period was too large for the low codes, and every code read 0.4 to 1.1 points low at tt. The check also rounded its result towards zero by a rule that turned on about 11 ps of the cal detector's margin, so a 30 % and a 50 % input at the same corner ended half a step apart (doc/notes/duty-sweep.md). The worst code read 3.39 points at slow against the 4-point row.

## Attempt 1: correction folded into the period

The check still walks the setting from 2P + 1 half steps in half steps until the cal detector changes its answer. Its result is now the midpoint of the last two settings, in quarter steps (C, odd, -7 to 7), and it is added to the period rather than to the setting: D2 = round(code (4P + 2 + C) / 32) half steps, by shifts and adds. The correction at code c is then c/16 of the one measured at one period, and with matched paths C reads the period to a quarter step. The sequencer's Icarus test models the lateness as a share of the path's delay (1.25 and 2.5 %, either sign), and every code stays within 23 ps of its share over the trimmed range of tau_c.

Bench duty, one run a corner (`signoff sim signoff/lapel.toml duty --corner CORNER -j 1`), with the sequencer of commit a998fc9 and the bench of commit f733061, schematic, the three corners run side by side beside other work (load 6 to 10 on 8 cores).

| Corner | Trim | P, fine steps | C, quarter steps | Worst error at 30 %, points | Worst error at 70 %, points | Ready, ns | CPU, s |
|---|---|---|---|---|---|---|---|
| tt | 0 | 55 | -3 | 1.71 | 1.71 | 160.1 | 981 |
| slow | 0 | 40 | -5 | 2.22 | 2.19 | 160.1 | 942 |
| fast | 2 | 52 | 1 | 0.84 | 0.90 | 176.1 | 1024 |

Error of each code at a 30 % and a 70 % input, in points:

| Code | tt | slow | fast |
|---|---|---|---|
| 5 | -0.21, -0.21 | -0.55, -0.54 | +0.17, +0.30 |
| 6 | +0.07, +0.06 | -1.93, -2.15 | +0.63, +0.71 |
| 7 | +0.28, +0.25 | -0.80, -1.16 | -0.05, +0.02 |
| 8 | -0.44, -0.46 | -0.67, -1.04 | +0.20, +0.24 |
| 9 | -0.98, -1.00 | -1.35, -1.80 | -0.84, -0.90 |
| 10 | -1.46, -1.45 | -1.83, -1.96 | +0.01, +0.01 |
| 11 | -1.71, -1.70 | -2.22, -2.19 | +0.20, +0.23 |

duty_error_pts is under 3 points at every corner, which is what finding 28 asks of the schematic. The low codes now read within 0.6 points at tt, but codes 9 to 11 read 1 to 1.7 points low there, where the earlier run read about 1.1. Detection read P = 55 at tt, one step less than the earlier runs (56), which shortens code 11 by about 0.7 fine steps (about 1.3 points). The codes from tap 7 upwards also sit about 15 ps earlier than the codes below them after rounding is taken out, a step at the MUX1 quarter change that the check at one period cannot see. Both lie within the quantisation and line nonlinearity of the plan's duty budget, so no second attempt was made.

## Attempt 1 with the restorer's circuits of commit ce7f417

Commit ce7f417 changed the coarse, fine, mux4 and one-shot cells for the reset pulse at ff, 1.14 V, 125 C. Bench duty ran again at each corner on the schematic (sequencer of commit a998fc9, bench of commit 1b072f9, circuits of commit ce7f417), the three corners side by side with other simulations on the machine.

| Corner | Trim | P | C | Worst error at 30 %, points | Worst error at 70 %, points | Ready, ns | CPU, s |
|---|---|---|---|---|---|---|---|
| tt | 0 | 55 | -3 | 1.59 | 1.61 | 144.1 | 1032 |
| slow | 0 | 40 | -5 | 2.06 | 2.04 | 176.1 | 1060 |
| fast | 2 | 53 | -1 | 0.87 | 0.90 | 160.1 | 1084 |

The codes keep the shape of the first run: within 0.6 points up to code 8 at tt and fast, and 1.3 to 2.1 points low at codes 10 and 11 at tt and slow.

## Final runs at commit 96e8413

Bench duty at each corner at commit 96e8413 (walk of six half steps, circuits of commit ce7f417), schematic, gave the same settings and figures as the runs above: 1.61, 2.06 and 0.90 points at tt, slow and fast, ready at 144.1, 176.1 and 160.1 ns, and 1022, 1038 and 1084 s of CPU.
