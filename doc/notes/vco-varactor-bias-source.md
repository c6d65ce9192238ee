# Varactor bias drifting after start-up

## What failed

With the varactor bias made from two pmos diodes between 20 kohm resistors (about 6 uA), the bias node rose from 1.005 V to 1.041 V between 10 ns and 140 ns after start-up at tt, band 8, vctrl 0.6 V, and the frequency fell from 3146.7 to 3140.9 MHz over the same time without settling.

## Cause

The coupling caps (2 × 4 pF) connect to the bias node through 2 kohm each and their tank ends are grounded at low frequency through the coil, so at low frequency they hang on the bias node. With about 12 kohm of source resistance the time constant was near 150 ns by hand. Start-up shifts the varactors' mean charge and pulls the node. In the loop any control step would do the same, which by hand puts a pole and zero near 1 MHz into the oscillator gain, inside the loop bandwidth.

## Fix

The bias resistors are 1 kohm and the diodes 40 units, so the string carries 150 to 190 uA and its source resistance is about 0.7 kohm. At tt the bias node then recovers with a time constant of about 15 ns and is within 2 mV of its final value 40 ns after start-up. By hand, the noise of the string and of the 2 kohm feed resistors moves the frequency by about 1 Hz/√Hz, which is about 0.001 ps² of jitter after the loop's high-pass, against 0.2 ps² for the oscillator in the budget.

## Run

Hand runs of band 8 to 150 ns at tt and 100 ns at slow, on the schematic of commit 76f7329, with decks that were not kept in the repository.
