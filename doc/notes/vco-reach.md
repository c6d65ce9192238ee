# Reach at the slow corner under its aim

## What failed

The reach from vdd/2 on the locking bands at slow is 41.3 MHz up and 39.8 MHz down (band 7), above the 39 MHz floor but under the 42 MHz aimed for.

## Cause

The gain at vdd/2 falls with frequency as the cube, less the effect of the amplitude, so over the locking bands it spans 160 to 193 MHz/V at the three corners. That already uses most of the ±15% window around 170 MHz/V. The slow corner's lowest locking band has the least gain, and its slope falls from about 160 MHz/V at vdd/2 to about 110 MHz/V at the ends of the control window. A larger varactor would push the fast corner's highest locking band over 195 MHz/V. A 7 mA source made the slow curve wider but lowered its gain, so the reach fell to 39.0 MHz.

## Fix

None. The varactor is sized so that the gain stays within 15% of 170 MHz/V at every corner, and the reach holds the 39 MHz floor with 0.8 MHz to spare.

## Run

Hand runs of oscillator decks on the schematic of commit 76f7329, among them longer runs for the reach and control sweeps of one band. Those decks were not kept in the repository. Bench vco (`signoff sim signoff/lapel.toml vco --corner slow`) gives the reach of the committed oscillator.
