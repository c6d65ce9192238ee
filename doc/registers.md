# Registers and calibration

The control logic (`rtl/lapel_top.sv`) runs in three clock domains: the 125 MHz reference, the divider output, and a 62.5 MHz clock for the duty-cycle sequencer made by halving the reference. The registers sit in the reference domain. A register is written on a rising reference edge while `reg_write` is high, and `reg_read_data` follows `reg_address` combinationally. Every value that crosses into another domain goes through a two-flop synchroniser. Multi-bit values cross in Gray code, or as a held copy with a request and an acknowledge.

## Register map

Registers are 16 bits wide. Unlisted bits and addresses 8 to 15 read 0.

| Address | Name | Bits | Access | Reset | Function |
|---|---|---|---|---|---|
| 0 | CHANNEL | [4:0] | read, write | 25 | Integer part of N. A write commits this value and the staged fraction, and restarts calibration. |
| 1 | FRACTION_LOW | [15:0] | read, write | 0 | Fraction bits 15 to 0, in units of 2^-20, staged until the next CHANNEL write. |
| 2 | FRACTION_HIGH | [3:0] | read, write | 0 | Fraction bits 19 to 16, staged as above. |
| 3 | BAND | [3:0] | read, write | 0 | Override band. Band 0 is the fastest. |
| | | [4] | read, write | 0 | Override enable. The search is skipped and the override band used. |
| 4 | DUTY | [3:0] | read, write | 8 | Duty code, 5 to 11 (31.25% to 68.75%). Other codes are not supported. |
| | | [4] | write | 0 | Redetect. Writing 1 restarts detection in the duty-cycle sequencer. Reads 0. |
| | | [5] | read, write | 0 | Trim force. |
| | | [7:6] | read, write | 0 | Trim value, used while trim force is set. |
| 5 | ENABLE | [0] | read, write | 1 | Loop enable. |
| | | [1] | read, write | 1 | Duty-cycle restorer enable. |
| 6 | STATUS | [0] | read | 0 | Lock. |
| | | [1] | read | 0 | Calibration failed (`cal_fail`). |
| | | [2] | read | 0 | Band search in progress. |
| | | [6:3] | read | 7 | Band in use. |
| | | [7] | read | 0 | Duty output ready (`dcc_ready`). |
| | | [8] | read | 0 | Duty calibration failed (`dcc_cal_fail`). |
| 7 | DETECT | [5:0] | read | 0 | Period found by the duty-cycle sequencer, in fine steps. |
| | | [9:6] | read | 0 | Set and reset path correction, in half steps (two's complement). |

Lock, `dcc_ready` and `dcc_cal_fail` reach STATUS through synchronisers, so they rise two or three reference cycles after the outputs. The lock and `dcc_ready` bits fall at once when the divider-domain lock falls, because their synchronisers are cleared asynchronously from it, so a stopped reference never leaves STATUS reading locked or ready. DETECT is copied while `dcc_ready` is high and keeps the last copy while it is low.

To change channel, write FRACTION_LOW and FRACTION_HIGH first and CHANNEL last. A change to BAND takes effect at the next calibration, which a CHANNEL write starts. DUTY settings reach the sequencer within a few sequencer cycles. A new code takes effect at once, whereas trim force and value are applied at the next detection, so a trim change is normally written together with redetect.

## Calibration sequence

After reset, and whenever the loop enable is set again, the sequencer goes through the steps below. Cycle counts are reference cycles of 8 ns.

| Step | Outputs | Duration | Ends when |
|---|---|---|---|
| Bias wait | `bias_en` and `pump_hold` high, `pump_en` low, `p` = 0 | 125 cycles (1 µs) | the wait expires |
| Band search | `pump_hold` high, `p` = 0, `band` set per step | 4 steps of 32 + 256 cycles plus the handshake, about 9.4 µs | the search ends |
| Acquisition | `pump_hold` low, `pump_en` high, `p` from the modulator | until lock (768 cycles within ±1 at the least), at most 4096 cycles (32.8 µs) | lock is detected |
| Locked | as acquisition, `lock` high | | loss of lock or a CHANNEL write |

### Band search

The search holds the control voltage at vmid and counts divider cycles at ratio 16 over a 256-cycle window. One count is 7.8 MHz of oscillator frequency, so the target count is 16 N. Each bank bit switches capacitance in, so band 0 is the fastest and band 15 the slowest. The search works on a frequency rank, the band code inverted, starting at rank 8 (band 7). It decides one bit a step, from bit 3 to bit 0, clearing the rank's bit when the count is above the target. Each step first waits 32 cycles (256 ns) after the band change, because the control node settles with a time constant of about 27 ns.

The residual of the last step then picks between the last band counted and its neighbour, taking the neighbour when the residual exceeds half a band step (2.44 counts, from the nominal step of 38 MHz). When that choice falls on band 15, band 15 is counted as well and the nearer of bands 15 and 14 is kept, which adds 2.3 µs. The kept band is within about half a step and one count of the target (27 MHz).

The count is made in the divider domain. Its window crosses from the reference domain through a two-flop synchroniser, and the window as seen by the divider domain returns through another, so the count is read only after it has stopped. A divider that never acknowledges a window counts as 0.

A reference that misses edges freezes the window's timer while the divider goes on counting, and every missed period adds 1.4 to 1.9 counts. The divider domain therefore watches a toggle of the reference through its own two-flop synchroniser and marks a window in which two divider cycles in a row see no reference edge. Every gap of three divider cycles or more sets the mark (1.6 to 2.1 reference periods over the divider's 178 to 240 MHz in the search), and a running reference never sets it while the divider stays under 250 MHz. A marked window is abandoned and counted again after a new 32-cycle wait. After 15 abandoned windows in one search, calibration fails.

### Lock detection

When the loop is released, a running count of reference edges minus divider edges is cleared. The reference edges are counted in a Gray counter on the reference clock, synchronised into the divider domain and subtracted there, so skew between the two clocks cannot drop or double an edge. Lock is declared after 768 reference cycles in which the count stays within ±1. Before lock, an excursion beyond ±1 clears the count and restarts the 768 cycles. After lock, a count of ±2 is a loss, and so is a reference that shows no edge for four divider cycles. A loss holds until the loop is released again.

A window of W reference cycles lets a loop pinned less than 2·N·f_ref/W off read as locked for a while. For W = 768 the bound is 7.4 MHz at 2.85 GHz (band 15 at slow), 8.3 MHz at N 25.6 and 9.7 MHz at 3.72 GHz, so 7.4 to 9.7 MHz over the edge bands. The band search's failure limit below keeps every search from leaving a loop pinned inside it.

The window is longer than the 256 cycles of the first plan because an oscillator pinned 10 MHz off moves the divider by only 0.39 MHz, one edge in about 320 reference cycles. Such a loop reaches a count of ±2 within 640 cycles of any restart, so a 256-cycle window could declare lock and a 768-cycle window never does. The longer window adds 4.1 µs to the lock time.

`lock` is driven from the divider domain, so it falls within a few divider cycles of a stopped reference. It is cleared asynchronously whenever the loop is stopped, even with the divider stopped.

### Restart and failure

A CHANNEL write in any step after the bias wait, or a loss of lock, stops the loop (`lock` low, `p` = 0, `pump_hold` high) and starts a new band search. The sequencer also searches again if acquisition reaches its 4096-cycle limit, or if the divider stops while locked.

Calibration fails when the search ends on an edge band and the shortfall to the target exceeds the least reach less one count. The count can read a whole count off, depending on the phase of the window, so a target left unflagged is within the least reach of the target's edge band, and the loop can reach it at every corner. The least reach is that of any band over the corners, 33.48 MHz up and 32.72 MHz down, both on band 15 at slow (bench vco and bench model agree on both), so the limits are 25.4 MHz above band 0 and 24.9 MHz below band 15 at vmid. Band 0 itself reaches 53.5 MHz up at slow, so targets between the two are flagged although they could be reached. Every channel of the specified range (N 24.96 to 26.24) lies on bands 3 to 13 at every corner, far from either limit.

Calibration also fails on a second loss of lock on the band that lost it last, with no CHANNEL write in between, because a loop pinned just past a band's reach would otherwise lock and lose for ever. Lock held for 65536 cycles (524 µs) forgets the first loss, so that a rare disturbance such as a reference glitch is searched again each time.

On a failure the sequencer raises `cal_fail`, keeps the last band with `pump_hold` high and `p` = 0, and does not release the loop, so lock is never reported while `cal_fail` is set. The next CHANNEL write clears `cal_fail` and searches again.

Clearing the loop enable turns off `bias_en` and the pump, stops the loop and holds `p` at 0. Clearing the restorer enable holds the duty-cycle sequencer in reset with `dcc_det` and `dcc_out_en` low. When it is set again, the sequencer starts from the reset settings and receives the current DUTY settings.

The sequencer runs on the reference halved, so it cannot act while the reference is stopped. `dcc_out_en` and `dcc_ready` are therefore gated with the divider-domain lock and fall within a few divider cycles of the last reference edge. When the reference returns, the sequencer sees lock low and detects again once the loop has relocked.

## Tests

| Testbench | Checks | Result |
|---|---|---|
| `tests/rtl/lapel_band_search_tb.sv` | every band centre and 10 MHz either side, N 24.96, 25.6 and 26.24, targets midway between bands, 12 MHz above band 0 and 19 MHz below band 15 (no failure), 29, 60 and 400 MHz above band 0 and 36, 60 and 400 MHz below band 15 (failure on the edge band), one missed reference edge, a 100 ns and a 3 µs stop in the last count window (one more window than without the stop, same band), a search cut short, a dead divider, the settling wait before every window, and no band change during a window | 250 passed |
| `tests/rtl/lapel_lock_detect_tb.sv` | lock after 768 to 784 cycles with a locked divider moved by ±1.25 ns each edge, 4000 cycles without a drop, a divider 10 MHz off either way that never locks, an oscillator 10 MHz off either way that never locks in 8000 cycles, loss when the divider drifts 1 MHz off, loss within five reference periods of a stopped reference and no return without a restart, a stopped divider, skew swept over one reference period in 250 ps steps with no loss in 1500 cycles, and `lock_status` equal to `locked` throughout | 52 passed |
| `tests/rtl/lapel_top_tb.sv` | the whole logic around a sampled phase-domain loop with the oscillator at 2.95 GHz plus 38 MHz for each band below band 15 and 170 MHz/V: lock at N 25.6 from reset within 20 µs, a retune from 24.96 to 26.24, a channel that no band reaches (`cal_fail`, no lock), loss of lock within 64 ns of a stopped reference with STATUS lock and `dcc_ready`, `dcc_out_en` and `dcc_ready` low while it is stopped, recovery, band override, loop disable, and DUTY settings reaching the sequencer | 75 passed |
| `tests/rtl/lapel_top_reset_tb.sv` | every output bit known during reset, from a reset that arrives before any clock edge, and for 300 reference cycles after release, at every register address; prints `reset_unknowns = N` and exits 0 | `reset_unknowns = 0` |
| `tests/rtl/lapel_top_reset_strict_tb.sv` | the same testbench, failing when any output was unknown | `reset_unknowns = 0` |

The strict testbench includes the other by a path from the repository root, which is where `make test-rtl` runs.
