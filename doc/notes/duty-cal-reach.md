# Path check out of reach in a mismatch sample

## What failed

Bench duty_mismatch at tt, seed 1, with the restorer cells of commit ce7f417 and the sequencer of commit a998fc9, ended in FAIL at 145 ns (`signoff sim signoff/lapel.toml duty_mismatch --corner tt --samples 2`, schematic). Detection read trim 0 and P = 56, and the path check walked down from 2P + 1 half steps to -4 without the cal detector reading 1. Seed 2 of the same run read P = 55, C = -3 and a duty of 49.42 %. Before commit ce7f417, seed 1 had read P = 56 and C = -5, and the 70 % detection case at tt had read C = -7, the end of the walk's reach.

## Cause

P is read through the REF path and can come out one step long at a decision boundary, which puts the reset at 2P + 1 about two half steps late before the reset path's own lateness (about 2.5 half steps at one period at tt) is counted. A walk of four half steps leaves no room for both, and the cells of commit ce7f417 made the reset path a little later.

## Fix

The walk reaches six half steps each way (commit 96e8413). The result is kept as corr, the lower of the last two settings, and C = 2 corr + 1 quarter steps, so the offset output keeps its four bits. The sequencer's Icarus test moves its late-reset and out-of-reach cases to 6.3 and 9 % of the path's delay.

## Run

`signoff sim signoff/lapel.toml duty_mismatch --corner tt --samples 2 -j 2` at commit cb664a8 (circuits of commit ce7f417), schematic. Seed 1 now reads P = 56 and C = -9 with a duty of 49.49 % and ready at 192 ns (545 s of CPU). Seed 2 reads P = 55 and C = -3 with 49.42 % (430 s of CPU), as before the fix.
