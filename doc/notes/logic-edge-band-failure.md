# Failed calibration missed past an edge band's reach

## What failed

With band 0 reaching only 28.7 MHz above vmid (the least reach of any band at slow), a channel 5 MHz past that reach was not flagged at any of 8 phases of the count window. The loop was left pinned 5 MHz short, inside the lock detector's bound (9 MHz at 3.43 GHz), so lock rose and fell, once in each 240 µs run.

## Cause

The search flagged a failure only when the last count missed by more than a band step (38 MHz). The count can also read a whole count (7.8 MHz) off depending on the window's phase, so a test against the reach alone would still pass such a channel at some phases. Once lock had risen and fallen, the start-up sequencer searched again, found the same band, and repeated that for ever.

## Fix

An edge band fails when its shortfall exceeds the least reach less one count: 20.5 MHz above band 0 and 27.8 MHz below band 15 at vmid, from the least reach of any band over the corners (28.7 MHz up and 35.7 MHz down, both at slow). A target left unflagged is then within reach at every corner. As a second guard, a second loss of lock on the band that lost it last, with no CHANNEL write in between, ends in FAIL. The memory of the first loss is cleared by a CHANNEL write or by 65536 cycles (524 µs) of held lock, so a rare disturbance is searched again.

The bench vco figures behind the limits read about 5 MHz large (doc/notes/vco-control-settling.md). The slow parameter file of bench model gives the same least reach (28.67 and 35.72 MHz).

## Run

`make logic` at commit 24770c1 with `tests/cases/logic/params_slow.txt` (bench model at slow, commit 8ea09de's circuits): 5 MHz past band 0 as measured (51.3 MHz of reach, N 27.90), past band 0 scaled to 28.7 MHz (N 27.72) and past band 15 (35.7 MHz, N 22.60) each flagged cal_fail at 8 of 8 phases with no lock in 240 µs. The band 0 case at 28.7 MHz fails on the logic of commit f733061 (0 of 8 flagged, 8 lock reports). With the loop pinned 4 MHz off on band 8 at tt, lock rose twice and cal_fail then held to 240 µs, against 20 lock rises on the logic of commit f733061.
