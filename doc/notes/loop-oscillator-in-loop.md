# Oscillator faster in the loop than on its bench

## What failed

In the transistor start run at tt (pump off, vctrl preset to the settled value of the stand-in loop), the oscillator ran 26.0 MHz above the fit from the oscillator bench at the same vctrl. Ten-cycle runs from that preset were not in lock. vctrl moved by +62 mV with the reference 1 ns early and by -139 mV with it 1 ns late, so most of the change was the loop pulling the frequency down rather than the offset.

## Cause

The oscillator bench drives vctrl from an ideal source. In the loop vctrl sits behind the filter's R3, and the tank's swing reaches it through the varactors, whose channel ends are on vctrl. A hand run at tt with band 10 and 0.661 V, one oscillator on an ideal vctrl and one behind `circuits/loop_filter.sp` with 0.661 V at vcp, read the second 14 to 19 MHz faster over 10 ns to 150 ns (3.1817 against 3.1680 GHz at 140 ns). The ripple at twice the oscillator frequency raises the mean frequency, and the stand-in, fitted to the bench, has no ripple.

## Fix

Runs advance and retard now start from the settled vctrl less run start's frequency error over the fitted gain. The settling run keeps the bench's fit, so its lock vctrl is the bench's and not the loop's. The bench prints the error as `fit_error_mhz` at every corner.

| Corner | fit_error_mhz | vctrl change, early and late reference |
|---|---|---|
| tt, hand run before the fix, div2_tspc behavioural | +26.0 | +62 mV, -139 mV |
| tt, hand run with the fix | +22.4 | +165 mV, -158 mV |
| tt | +20.0 | +205 mV, -118 mV |
| slow | +19.2 | +154 mV, -84 mV |
| fast | +23.5 | +107 mV, -141 mV |

## Runs

Hand runs of the transistor start, advance and retard decks at tt before and after the fix, and of the two oscillators side by side, kept outside the repository, and bench loop through `signoff sim signoff/lapel.toml loop` at each corner, all on the schematic of commit 76f7329.

## Later

With C3 at the oscillator's control input and bench vco driving vctrl through the loop filter, the correction was removed. The ten-cycle runs start from the settled vctrl, and a third run with no offset gives the drift that the other two are judged against.

The correction has since come back in another form (`loop-ten-cycle-state.md`). Run start reads the transistor oscillator from 30 to 45 ns after its start against the fit at the preset vctrl, and the ten-cycle runs' filter state is moved by that error over the fitted gain. With the model bench of commit c158d08 the error is +2.6 to +2.7 MHz at every corner.
