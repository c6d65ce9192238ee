# Divider count read one short at tt

## What failed

In the first sign-off run with the centre-tap oscillator, run retard of bench loop at tt counted 25 oscillator cycles in a divider cycle whose ratio was 26, so divider_count read 1. Runs hold and advance counted right.

## Cause

With the new vco_buf, div_out rises within 0.7 to 4 ps of a rising edge of clk. The count takes clk's rising crossings over the half-open interval from one div_out edge to the next, and in run retard the skew between the two edges drifted through zero. The interval in which it changed sign lost the clk edge at its end to the next interval, while the next one kept its own. Counting the falling crossings of clk, half an oscillator period away from div_out's edge, gave no error in any of the three runs, so the divider itself counted right.

## Fix

loop.sp writes clk_falling, the complement of clk about vdd/2, and run.sh counts its rising crossings, which are clk's falling crossings.

## Run

Bench loop at tt in the sign-off run of the centre-tap oscillator (schematic), and the three ten-cycle waveforms of that run counted again on the falling edge.
