# Failed calibration missed past an edge band's reach

## What failed

With band 0 reaching only 28.7 MHz above vmid (the least reach of any band at slow), a channel 5 MHz past that reach was not flagged at any of 8 phases of the count window. The loop was left pinned 5 MHz short, inside the lock detector's bound (9 MHz at 3.43 GHz), so lock rose and fell, once in each 240 µs run.

The limits that mended this were later found to come from a read of the oscillator before its control node had settled (doc/notes/vco-control-settling.md). The settled read gives band 15 only 32.72 MHz of reach down at slow, against the 35.7 MHz behind the down limit, so a channel up to 3 MHz past band 15's reach could pass unflagged. A channel 2 MHz past it, with the count at its worst phase, was flagged at 7 of 8 window phases and reported lock once.

## Cause

The search flagged a failure only when the last count missed by more than a band step (38 MHz). The count can also read a whole count (7.8 MHz) off depending on the window's phase, so a test against the reach alone would still pass such a channel at some phases. Once lock had risen and fallen, the start-up sequencer searched again, found the same band, and repeated that for ever.

A limit only holds while it is under the least reach. The down limit was taken from a reach 3 MHz larger than the settled one.

## Fix

An edge band fails when its shortfall exceeds the least reach less one count. As a second guard, a second loss of lock on the band that lost it last, with no CHANNEL write in between, ends in FAIL. The memory of the first loss is cleared by a CHANNEL write or by 65536 cycles (524 µs) of held lock, so a rare disturbance is searched again.

The least reach of any band from vmid, from the settled read, is on band 15 at every corner.

| Corner | Least reach up, MHz | Least reach down, MHz |
|---|---|---|
| slow | 33.48 | 32.72 |
| tt | 39.23 | 37.40 |
| fast | 48.51 | 43.46 |

The up limit is 68 sixteenths of a count (33.48 MHz rounded down) less one count, 25.4 MHz above band 0 at vmid, and the down limit 67 sixteenths (32.72 MHz rounded down) less one count, 24.9 MHz below band 15. The band search's Icarus test (`tests/rtl/lapel_band_search_tb.sv`) moved with them: it expects the nearest band 12 MHz over band 0 and 16 MHz under band 15, and a failure 34 MHz over band 0 and 36 MHz under band 15, each more than a count past its limit.

## Run

The figures come from bench model at slow, tt and fast on the schematic of commit 742fda9 (`signoff sim signoff/lapel.toml model --corner CORNER -j 1`). Bench model fits only the bands that the loop locks in, so each run's `oscillator_fit/deck.sp` was run again with `band_mask` set to the other bands. The model runs took 401 s, 417 s and 454 s of CPU and the extra fits 175 s, 193 s and 193 s, at slow, tt and fast. Bench vco's settled figures in the README agree within 0.07 MHz. The slow and tt files of those runs, with every band fitted, are `tests/cases/logic/params_slow.txt` and `tests/cases/logic/params_tt.txt`.

`make logic` at commit 012adc6, with those files and the limits above, flagged cal_fail at 8 of 8 phases with no lock in 240 µs in each edge-band case: 5 MHz past band 0 as measured (53.49 MHz of reach, N 27.82), past band 0 scaled to 33.48 MHz (N 27.66), past band 15 (32.72 MHz, N 22.53), and 2 MHz past band 0 at 33.48 MHz (N 27.60) and band 15 at 32.72 MHz (N 22.59) with the count at its worst phase. On the limits of commit 742fda9 the last case was flagged at 7 of 8 phases with one lock report, and the others at 8 of 8.

On the first limits, `make logic` at commit 24770c1 with the earlier slow file (commit 8ea09de's circuits) flagged every case at 8 of 8 phases. The band 0 case at 28.7 MHz fails on the logic of commit f733061 (0 of 8 flagged, 8 lock reports). With the loop pinned 4 MHz off on band 8 at tt, lock rose twice and cal_fail then held to 240 µs, against 20 lock rises on the logic of commit f733061.
