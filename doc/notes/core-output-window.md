# Output window of the timing core bench

## What failed

Bench core stopped at slow on the extracted core (build/layout/dcc_core.gds as written at 02:10 on 2026-12-22 with the layout script of commit c122142, which passed signoff's DRC and LVS) with "no output cycles in case in30_trim0, code 11". Its window for code 11 held only two rising edges of `wclk`, where `lapel_measure duty` needs three. The run was bench core at commit 316c790.

## Cause

Each code held for four periods, and the output was read from one period after the code change to the next change. The code changes 200 ps after a set edge, so with a path of L from the set source to the output the code's first output edge comes L - 200 ps after the change. That edge still has the earlier code's flop delay, because the flop's set delay depends on the reset before it. The window holds three later edges of the code only while L is under 1.45 ns. On the extracted core at slow, trim 0, the set line takes about 1046 ps and the output flop 389 to 445 ps, the most at code 11, so L reached 1490 ps. In the code 11 window the first edge, which had code 10's flop delay, fell 1.4 ps before the start, and the fourth after the end.

## Fix

The output now has a window of its own, from 1.9 periods after the code change to 1.1 periods after the next. For any path from 325 to 2575 ps its whole periods start on the code's second to fourth set edges and end with that code's own reset. The lines keep the window from one period after the change to the next change, since their edges follow the sources within a period. duty_error_pts now takes the worst single period of each window rather than the window's mean, so a period of another code, or an output that does not settle, shows in the figure instead of being averaged away. The period checks only catch a missing or an extra edge (a mean period outside 1200 to 1300 ps).

On the schematic at tt the new windows moved each code's duty by at most 0.016 points against commit 316c790, and the largest spread within a window fell from 0.019 to 0.011 points, because the old window's first period still followed the code change.

## Runs

Bench core (`signoff sim signoff/timing_core.toml core --corner slow -j 1`, extracted) at commit 316c790 for the failure, and the same bench at the commit of this note, extracted at slow and on the schematic at tt, slow and fast, for the fix. The figures are in benches/core/README.md.
