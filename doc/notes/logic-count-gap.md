# Band search miscounted across a reference gap

## What failed

A reference stop of 100 ns or 3 µs inside the second, third or fourth count window of the search at N 25.6 (tt) left the loop on a wrong band, and it did not lock on the nearest band within 20 µs of the reference's return.

## Cause

The window's length is counted on the reference clock, which stops with the reference, while the divider goes on counting. Every missed reference period adds 1.4 to 1.9 counts, a 100 ns stop about 20, and a 3 µs stop saturates the count at 1023, so the step reads the oscillator as fast. Abandoning only a saturated window would still let short stops through.

## Fix

The divider domain watches a toggle flop on the reference clock through a two-flop synchroniser and marks a window in which two divider cycles in a row see no reference edge. Any gap of three divider cycles or more sets the mark (1.6 to 2.1 reference periods over the search's 178 to 240 MHz divider), and a running reference cannot while the divider stays under 250 MHz. A marked window is abandoned and counted again after the settling wait, and a search that abandons 15 windows fails.

A gap of a single missed edge (16 ns) spans 2.85 to 3.84 divider cycles, so with the divider under about 187 MHz (bands 14 and 15) it is not always seen. Such a window still reads 1.4 to 1.9 counts high.

## Run

`make logic` at commit 24770c1 (bench logic, case "reference gap in a count window", tt parameters): the 16 cases (100 ns and 3 µs, at 0.2 and 0.7 of each of the four windows) all locked on the nearest band, 9.41 to 17.26 µs after the return. The same cases on the logic of commit f733061 failed in 12 of 16, every stop in windows 2 to 4. `make test-rtl` (`tests/rtl/lapel_band_search_tb.sv`) counts one window more than without the stop, with the same band, for one missed edge at bands 7 and 0 and for stops of 100 ns and 3 µs.
