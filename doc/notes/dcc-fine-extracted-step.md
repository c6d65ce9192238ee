# Fine step too long after extraction

## What failed

The restorer needs the fine step to be a quarter of the coarse step at every trim code, with tau_c/tau_f between 3.9 and 4.25. The first layout of dcc_fine passed DRC and LVS, but its extracted netlist gave a full step of 33.9 ps at tt, trim 0, where the schematic gave 21.5 ps, and a step that hardly grew with the trim code (35.6 ps at trim 3). tau_c/tau_f fell to 2.4 at trim 0 and 2.2 at slow, trim 0.

## Cause

Every step and trim net ran on its own track across a channel of 16 rows, with a stub to each device column, so yf carried 17.7 fF of wiring, yh 12.8 fF, and yf0, yf1, yh0 and yh1 8 to 11 fF each. That is several times the junction load that sets the step. With the wiring of yf, yf0 and yf1 removed from the same extracted netlist, the step was 17.5 ps at trim 0 and 29.6 ps at trim 3, so the wiring of these nets alone made the error.

## Fix

The layout and the step devices were changed together:

- Each trim switch is placed right of its load, and the load's gate pad meets the switch column through a short metal 2 jumper beside the row, so a trim net has one stub a row and a track under 1 µm long.
- The columns of yf, yh, y0 and y1 are strapped on metal 2 inside their rows, so each of these nets has one p stub and one n stub.
- The input stage sits at the left edge beside the step switches, which shortens in from 38 µm to 6 µm, and the channel has 13 rows instead of 16.
- The step switches and trim units were resized on the extracted cell, as the table shows.

Wiring per net after the change, in fF: x 19.9, out 11.1, rd 10.5, ob 7.7, yf 6.0, y1 5.3, yh 5.3, s 5.2, in 4.4, y0 3.8, yf1 2.7, yf0 2.3, yh1 2.3, yh0 1.9. The cell is 49.5 µm by 13.16 µm.

## Trials

tau_c is the rising-edge delay of a dcc_coarse driving the next dcc_coarse (schematic, 2 fF wire estimate), and the steps are rising-edge delays of the fine cell, both in a chain of four cells with every cell at the same trim code. At tt, tau_c is 80.1, 96.8, 111.8 and 128.0 ps at trim codes 0 to 3. Ratios are tau_c over the full step.

| Trial | Change | Base, trim 0 (ps) | Full step, trim 0 and 3 (ps) | Ratio, trim 0 and 3 | Half over full, trim 0 |
|---|---|---|---|---|---|
| schematic | as committed | 112.6 | 21.5, 32.8 | 3.74, 3.90 | 0.54 |
| 1 | first layout | 174.5 | 33.9, 35.6 | 2.37, 3.60 | 0.67 |
| 2 | trim switches beside the step switches, 14 rows | not simulated (yf 14.0 fF) | | | |
| 3 | yf and yh strapped, 13 rows | 191.4 | 21.8, 37.9 | 3.68, 3.37 | 0.57 |
| 4 | trim switches right of their loads, with jumpers | 191.0 | 22.8, 37.0 | 3.51, 3.46 | not measured |
| 5 | xsfn and xsfp 1.8 and 3.6 µm, xshn and xshp 0.9 and 1.8 µm, a free row under x | 182.0 | 20.0, 33.4 | 4.01, 3.83 | 0.64 |
| 6 | xshn and xshp 0.6 and 1.2 µm, xlf0 and xlf1 0.9 and 1.8 µm | 176.6 | 19.9, 32.7 | 4.02, 3.91 | 0.52 |
| 7 | y0 and y1 loads beside their switches, 11 rows | 181.1 | 19.7, 34.0 | 4.06, 3.76 | 0.50 |
| 7a | trim code tracks moved to the bottom rows | 181.3 | 19.5, 33.4 | 4.10, 3.84 | 0.48 |
| 8 | input stage at the left edge, 13 rows | 165.7 | 18.7, 31.4 | 4.28, 4.07 | 0.49 |
| 9 | xsfn and xsfp 2 and 4 µm | 166.6 | 19.8, 32.9 | 4.04, 3.90 | 0.46 |
| 10 | xshn and xshp 0.7 and 1.4 µm, xlf0 and xlf1 0.8 µm and 1.6 µm with 0.4 µm fingers | 166.8 | 19.6, 32.0 | 4.08, 4.00 | 0.51 |
| 11 | xsfn and xsfp 1.9 and 3.8 µm, xlf0 and xlf1 0.85 and 1.7 µm | 166.4 | 19.1, 31.6 | 4.20, 4.06 | 0.52 |
| 12 | xlf0 and xlf1 0.9 and 1.8 µm | 166.4 | 19.1, 31.8 | 4.20, 4.03 | 0.52 |

Trial 10 measured 3.82 at slow, trim 0, which trials 11 and 12 mend. Trial 12 is the result:

| Corner, trim | tau_c (ps) | Base (ps) | Full step (ps) | Half step (ps) | tau_c/tau_f | Half over full |
|---|---|---|---|---|---|---|
| tt, 0 | 80.1 | 166.4 | 19.1 | 10.0 | 4.20 | 0.52 |
| tt, 1 | 96.8 | 182.6 | 23.5 | 12.1 | 4.12 | 0.51 |
| tt, 2 | 111.8 | 197.6 | 27.9 | 13.7 | 4.01 | 0.49 |
| tt, 3 | 128.0 | 213.4 | 31.8 | 15.5 | 4.03 | 0.49 |
| slow, 0 | 112.3 | 241.3 | 28.5 | 15.0 | 3.93 | 0.53 |
| slow, 3 | 178.9 | 307.6 | 42.2 | 20.2 | 4.24 | 0.48 |
| fast, 0 | 59.3 | 120.0 | 14.0 | 7.3 | 4.24 | 0.52 |
| fast, 3 | 96.5 | 155.1 | 24.1 | 11.9 | 4.01 | 0.49 |

The falling edge gets a shorter step than the rising edge, so tau_c/tau_f taken on the mean of both edges is 4.21 to 4.55. The cell's base delay at tt is 166.4 ps at trim 0 and 213.4 ps at trim 3, against 174.5 and 242.6 ps with the first layout.

## Pulse width

A 120 ps pulse into the chain at tt, trim 0, leaves the first three cells 559, 483 and 473 ps wide, and the delay from out to rd is 292 ps. With the first layout the same pulse was lost after the first cell. Note that the extracted rd delay is about twice the schematic one (279 ps against 139 ps for a 260 ps pulse), with either layout, so a 260 ps pulse leaves the cells 378 to 414 ps wide instead of 286 to 290 ps. The output stage's small inverters drive ob and rd, which carry 7.7 and 10.5 fF of wiring.

The restoring stage was then mended in the cell as drawn: xnb from 0.3 to 0.7 um, so that ob falls on its wire as fast as before, and xpd from 0.7 to 1.4 um, so that rd rises in about half the time. A 420 ps pulse then leaves four extracted cells 420, 407, 395 and 382 ps wide at slow, 417 to 391 ps at fast and 421 to 395 ps at tt, and a narrow pulse settles at the least width, about 325 ps at slow, 235 ps at tt and 180 to 206 ps at fast (falling by about 8 ps a cell there). Trials of 0.6 and 1.2 um left a least width of about 370 ps at slow, too close to the 391 ps window, and 0.8 and 1.6 um let a narrow pulse keep shrinking at fast (204 to 170 ps over four cells). With the first layout and the schematic's 0.3 and 0.7 um, the least width at slow was about 600 ps, so that at code 11 the reset line was still high at the next set edge and bench core read -5.5 points at slow (commit 640f5ac's layout).

## Run

Chain decks of four cells at tt, slow and fast (benches/dcc/fine_chain.sp for the pulse widths, with width=360p and width=150p), cell B's rising and falling delays, on the extracted netlist of the fine cell alone as signoff's pex gives it for the cell drawn by draw_fine in layout/dcc_core.py, and on circuits/dcc_coarse.sp as of commit ef29855. Every cell's control inputs are tied to the vdd and vss nodes, and the measured pulse is the second one, since at fast, trim 3, the operating point leaves the fine cell's output at 0.65 V with its input low.
