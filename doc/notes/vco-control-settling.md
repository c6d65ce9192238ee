# Frequency read before the control node settles

## What failed

Bench vco read each frequency 4 to 5.5 ns after the tank started from the operating point. Against runs of 200 ns its frequencies read 6 to 12 MHz high, most at vdd/2, so the reach down from vdd/2 read about 3.5 MHz large and the reach up about 3.5 MHz small at tt. The model bench took its gain from the same read.

## Cause

The varactors see vctrl less their coupled node (`wp`, `wn`). When the tank starts, the mean charge on the varactors shifts. The coupled nodes fall by about 60 mV and vctrl moves by about +10 mV at vdd/2 and -20 mV at 0.3 V. Both return through R3 against C3 and the varactor load and through the 2 kohm bias resistors against the coupling caps, with a time constant of about 27 ns. Once settled, their means are back at the operating point, because R3 and the bias resistors carry no mean current. The old bench moved each frequency along the band's slope by vctrl's offset alone and missed the larger offset of the coupled nodes.

## Fix

The bench first runs band 7 at vdd/2 for 200 ns from the operating point (the settled run) and reads it over its last 30 cycles. The difference between its means in the read window and over those cycles is the start-up kick, and every later run starts vctrl and the coupled nodes offset by it (`.ic`). The kick also changes with the control voltage and the band. At each control voltage, trial runs of bands 0 and 15 from those presets give what is left of it at each end of the bank, and each band's presets take its share by band number. In the read window the varactors' bias is then within about 3 mV of its settled value. Each frequency is moved from that bias (mean vctrl less mean coupled node, against the settled run's node level) to its set voltage along the band's slope: the chord between vdd/2 - 50 mV and vdd/2 + 50 mV for those two points, the chord to the neighbouring point for the window's ends, and the settled run's own slope at vdd/2.

The bench prints the settled run's frequency (`settled_ghz`) and its own read of band 7 at vdd/2 less it (`settled_error_mhz`), which must stay within 1 MHz.

| Corner | Band, control | 200 ns run, GHz | Old read, MHz off | New read, MHz off |
|---|---|---|---|---|
| tt | 7, 0.6 V | 3.20455 | +10.4 | +0.03 |
| tt | 0, 0.3 V | 3.46122 | +8.2 | +0.74 |
| tt | 0, 0.9 V | 3.58434 | +8.2 | +0.15 |
| tt | 15, 0.3 V | 2.90533 | +7.3 | +0.04 |
| tt | 15, 0.9 V | 2.98259 | +6.0 | -0.60 |
| slow | 7, 0.57 V | 3.11468 | not run | -0.58 |
| slow | 0, 0.3 V | 3.37099 | not run | -0.08 |
| slow | 15, 0.84 V | 2.88833 | not run | -0.86 |
| fast | 7, 0.63 V | 3.31133 | not run | +0.50 |
| fast | 0, 0.3 V | 3.57384 | not run | +0.83 |
| fast | 15, 0.96 V | 3.08827 | not run | -0.33 |

## What is left

The bank switches' nodes settle through their 21 kohm resistors in about 20 ns and the tail current's bias filter in about 100 ns, and neither is preset. In a hand run of band 15 at 0.9 V from the bench's presets at tt, the varactors' bias was within 1 mV of its settled value from 4 ns on, while the frequency rose by 0.3 MHz over the next 70 ns and by 0.5 MHz up to the 200 ns run's read. These nodes are the likely source of the remaining errors in the table, which reach 0.86 MHz at the ends of the bank.

The bench costs more CPU than before, because of the settled run (about 100 s), the ten trial runs and a reset before each run for its presets. Under a machine load of about 9 on 8 cores it took 373, 348 and 401 s at tt, slow and fast, against 244 s at tt for the old bench under the same load.

## Runs

Bench vco at commit f967893, `signoff sim signoff/lapel.toml vco --corner tt` (and slow and fast), schematic. The 200 ns runs of bands 0 and 15 are hand runs of the bench's settled run with the band bits and vcp changed, and are not kept in the repository.
