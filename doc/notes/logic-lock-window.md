# Lock declared on a loop pinned 10 MHz off

## What failed

The first cut of `lapel_lock_detect` declared lock after 256 reference cycles in which the reference-minus-divider count stayed within ±1, as the plan set. Its unit test with the divider clock moved by the 0.39 MHz that an oscillator 10 MHz off gives at N 25.6 declared lock after a restart and held it for 372 cycles before the count reached ±2.

## Cause

An oscillator 10 MHz off slips one divider cycle in about 320 reference cycles. After any restart of the window the count needs between 320 and 640 cycles to reach ±2, so a 256-cycle window is too short to see the second slip. The pinned loop of the design review's finding 6 was therefore still read as locked for part of the time.

## Fix

Lock needs 768 quiet reference cycles (6.1 µs). A steady offset of 8.3 MHz or more at the oscillator reaches ±2 inside that window from any starting phase. The longer window adds 4.1 µs to the lock time.

## Run

`make test-rtl`, `tests/rtl/lapel_lock_detect_tb.sv`: the oscillator 10 MHz fast and 10 MHz slow never lock in 8000 reference cycles, and a locked divider with ±1.25 ns of modulator-like movement locks after 774 cycles. `tests/rtl/lapel_top_tb.sv` locks at N 25.6 from reset in 16.6 µs with its own sampled loop (a testbench figure, not the model's lock time).
