# Output flop set and reset by line levels

## What failed

The set and reset lines carried pulses, and the output flop used their levels. A pulse narrowed at every loaded cell of the reset path, and at tt, trim 0, tap 4 with two fine loads it reached `rst` as a 1 ps runt, so the output was set once and never reset. With a wider pulse the opposite failed. While the reset line was high it held the flop reset, and when it fell a set line still high set the flop again. On the output flop bench the first-cut flop, with both lines 900 ps wide, gave set delays of 265 ps at code 5 and 729 ps at code 11, because each set waited for the reset line to fall.

## Cause

The reset was asynchronous on the level of `rst`, and the set flop's evaluate stage followed the level of `set` for as long as it was high.

## Fix

dcc_outff holds a reset flop, a TSPC flop clocked by `rst` with its data high. Its rising edge pulls `qb` high, cuts the set pull-down, and discharges the set flop's evaluate node while `set` is high, so that a set line still high cannot set the output again. The reset flop is cleared by `qb` once the output is low, which ends the pulse after about 115 ps, and it stays cleared while `rst` is high. Only rising edges matter, so neither line's width does.

The reset path has one stage more than the set path, and in the first sizing rst to out was 33 ps slower than set to out. The set pull-down stack was narrowed and the reset flop's pull-down and `xpr` widened until they matched, and a dummy gate on `set` gives both lines the same load. The one-shot is now three coarse delays wide (dcc-oneshot-width.md).

| Case on the output flop bench (tt) | Set to out | Rst to out |
|---|---|---|
| code 8, 300 ps lines | 198.3 ps | 199.3 ps |
| code 5, 900 ps lines, `set` high at the reset edge | 200.9 ps | 197.0 ps |
| code 11, 900 ps lines, `rst` high at the next set edge | 199.9 ps | 199.3 ps |

Every cycle gives one clean output pulse, and the delays move by at most 2.6 ps between the cases.

## Run

Hand runs of benches/dcc/outff.sp at tt, schematic, with the first-cut flop from the previous commit for the failing figures.
