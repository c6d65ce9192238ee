# Start-up margin of the centre-tap oscillator

## What failed

With the 80 um pair carried over from the tail-current circuit, the small-signal gm·Rp at slow, band 15, vctrl 0.3 V was 1.72, under the 2 wanted.

## Cause

At ss and 125 C the pair carries about 2.5 mA a side from the centre-tap source, and at that density its gm is only just above the tank's loss at the lowest band. The varactor feed resistors, the buffer and a wider bank switch each moved gm·Rp by under 0.1.

## Fix

The pair is 160 um. gm·Rp is 2.18 at slow, band 15, and 2.95 at tt. The wider pair also lowers the tank's common mode, so the largest pair voltage at fast fell from 1.38 V to 1.34 V. A 7 mA source gave 2.31 but took the fast corner to 1.52 V and the tt current to about 10 mA, so it was not kept.

## Run

Hand runs of an ac deck with the loop broken at both gates and of oscillator checks, on the schematic of commit 76f7329, with decks that were not kept in the repository. Bench vco prints the loop gain of the committed oscillator at band 15.
