# Start-up kick stopped the transient

## What failed

A start-up kick written as .ic on the tank nodes (outp 1.6 V, outn 0.8 V) stopped the transient at 0.19 ns with "timestep too small".

## Cause

The initial operating point holds the forced voltages across the coil's 1.5 ohm halves, which puts 0.27 A through the coil model.

## Fix

The bench kicks the tank with a 2 mA, 100 ps current pulse across outp and outn. The tank reaches its final frequency within 0.1 MHz by 4.5 ns.

## Run

Hand run settle.sp in the vco run folder, tt, band 8, schematic.

## Later

The kick is gone. The oscillator now has its current source on top, and every bench starts the tank from a 10 mV imbalance about its operating common mode (see vco-centre-tap-bias).
