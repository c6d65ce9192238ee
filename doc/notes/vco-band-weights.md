# Unequal band steps

## What failed

The band steps ranged from 0.61% to 1.78% at fast, and a fit of the tank capacitance at tt to the four bits gave weights of 1, 2.03, 3.64 and 8.13.

## Cause

When the pair was widened from 80 um to 160 um, the bit 2 switch (also 80 um wide) was widened with it. Its larger off-state capacitance cut that bit's weight.

## Fix

The bit 2 switch is back at 80 um. The weights at tt are 1, 2.02, 4.06 and 8.12, and the steps are 0.95% to 1.47% over the three corners.

## Run

Hand runs of every band at vdd/2 on the schematic of commit 76f7329, with decks that were not kept in the repository. Bench vco (`signoff sim signoff/lapel.toml vco`) gives the band table of the committed oscillator.
