# CML-to-CMOS converter too slow, then too weak at slow

## What failed

The first converter on the out port of div23_cml (a differential pair with three current mirrors, 100 µA) took 190 ps to 270 ps from the CML latch to out, and its rising and falling delays differed by 80 ps, so the 263 ps high phase of the first cell reached cell 2 as 340 ps. Its replacement, a one-sided pair with a pmos current-source load, never pulled its output below 0.44 V at slow, and with p high the cell stopped dividing there.

## Cause

The CML swing is only 0.33 V, with its high level at vdd. When the loaded node falls, the tail node falls with it and the device with the low gate starts to conduct again, so the pair cannot pull the node far below 0.45 V. A rail-to-rail stage needs either mirrors on both sides, which are slow at these currents, or an inverter that tolerates a 0.45 V low level.

## Fix

A five-transistor amplifier (400 µA tail, pmos mirror) now drives an inverter with a small nmos, whose threshold sits near the middle of the 0.4 V to 1.1 V swing, and then a 6 µm/3 µm driver. The latch-to-out delay is 150 ps to 185 ps over the corners and the two edges are within 20 ps to 45 ps of each other. No faster converter was found that works at slow. The mirror was later widened to 10 µm, because at ss with bcs passives the 6 µm mirror starved the pair of headroom (div-converter-mirror-headroom).

## Run

Hand runs of the converter alone, driven by a 0.34 V CML source, and of the whole cell, schematic, at tt, slow and fast. These decks are not kept in the repository. Bench `div` now prints the converter's output figures at every corner.
