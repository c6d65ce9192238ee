# Oscillator amplitude collapsed at the slow corner

## What failed

With a pair of 40 um devices and a 5 mA tail, the tank's differential amplitude at band 15 was 0.74 V at tt but 0.39 V at the slow corner, and the CML output for div23_cml fell to 0.23 V a side, under its 0.25 V floor. A tail 1.5 times larger more than doubled the slow-corner amplitude, which showed that the oscillator was limited by gm rather than by current.

## Cause

At ss and 125 C the pair's gm at 2.5 mA per device only just exceeded the tank loss at the lowest band (about 210 ohm differential, switches and varactors included).

## Fix

The pair is 80 um wide and the tail carries 6 mA (120 times the 50 uA bias). The slow corner now reaches 0.75 V at band 15 with the bias at 43 uA, as bias_gen gives it there. More current was not used, because the top band at the fast corner already reaches 1.49 V of peak drain-source voltage.

## Run

Hand runs of benches/vco.sp at bands 0 and 15 (run.sh in the vco run folder), tt and slow, with pair and tail variants, schematic.

## Later

This fix belongs to the tail-current circuit. The centre-tap oscillator's start-up margin is in vco-pair-width.
