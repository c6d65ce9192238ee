# Buffer input over the thin-oxide limit

## What failed

With the centre-tap oscillator, the cml pair of vco_buf still peaked at 1.62 V from gate to bulk at fast, band 0, vctrl 0.96 V. Its gates are biased at 0.8 vdd and carried 0.83 of the tank swing through 150 fF.

## Cause

The buffer's input is biased for the tank on vdd, and its coupling cap passes nearly the whole swing.

## Fix

The gates are biased at 0.7 vdd, and a 73 fF coupling cap passes 0.70 to 0.77 of the swing. The gate now peaks at 1.417 V at fast. The tail and its reference diode were doubled in width for the lower input common mode, and the tail ratio set to 27 so that the output common mode stays at 0.81 to 0.84 V. Driven alone by a 3.8 GHz sine of 0.38 V a side (the least tank amplitude at slow), the buffer gives 0.295 V a side into the div23_cml load at slow.

## Run

Hand runs of the oscillator with buffer variants, and of the buffer alone, on the schematic of commit 76f7329. Those decks were not kept in the repository. Bench vco (`signoff sim signoff/lapel.toml vco --corner fast`) gives the stress figure of the committed buffer.
