# MASH 1-1-1 modulator

`rtl/lapel_mash111.sv` sets the divider ratio one feedback cycle at a time. Three 20-bit accumulators run in a pipelined MASH 1-1-1, clocked on the rising edge of `div_out`, and their carries are combined into a ratio offset of -3 to +4 around the channel integer. The output is `p = ratio - 16` on four bits, so the channel range N = 24.96 to 26.24 gives ratios of 21 to 30.

Each accumulator adds the registered residue of the stage before it. To meet the 240 MHz band-search clock at the slow corner, each 20-bit accumulator is split into two 10-bit halves a cycle apart, each half built of two 5-bit blocks with carry select, and the cancellation sum is registered from next values, with the newest third-stage carry entering the integer add as its carry-in after the register (doc/notes/flow-divider-clock-paths.md). The ratio sequence is therefore the one below delayed by one divider cycle, which changes neither its spectrum nor its mean. The cancellation network carries the matching delays:

y[n] = c1[n-2] + c2[n-1] - c2[n-2] + c3[n] - 2 c3[n-1] + c3[n-2]

A 23-bit LFSR (x^23 + x^18 + 1) adds one LSB of dither to the first accumulator. Its mean of half an LSB raises N by 2^-21 (60 Hz at 125 MHz), which is left uncorrected.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | `div_out`, rising edge |
| rst_n | in | 1 | asynchronous reset, active low |
| channel_integer | in | 5 | integer part of N |
| channel_fraction | in | 20 | fractional part of N, in units of 2^-20 |
| p | out | 4 | ratio - 16 for the coming divider cycle |

The module carries `timescale 1ps / 1ps` for d_cosim. The output is `channel_integer` plus the registered cancellation sum and the newest third-stage carry. Reset clears the accumulators, the carry delays and the LFSR (to 1), so `p` equals `channel_integer - 16` from the moment reset is asserted and holds it until the first clock after release.

## Timing

`p` moves a gate delay after the rising edge of `div_out`. `circuits/mmd.sp` reads p late in each `div_out` period, so the code produced at an edge sets the interval that begins at that edge, and the loop bench reads the counts at latency -1. The path from the `div_out` edge through the modulator and its output cells must settle inside the window that `circuits/mmd.sp` gives.

## Test

`tests/rtl/lapel_mash111_tb.sv` runs each channel for 2^18 cycles and checks the following.

| Check | Limit |
|---|---|
| mean ratio against N | within 2e-5 |
| triple sum of (ratio - N) · 2^20, with the dither taken from the design | within one modulus (2^20), which holds only for the correct delay alignment |
| ratio range | 21 to 30, and inside integer - 3 to integer + 4 |
| swing at N = 25 + 370005/2^20 | reaches 23 or less and 28 or more in 4096 cycles |
| unknown output | none during reset, after release, or in any checked cycle |
| asynchronous reset between edges | p returns to integer - 16 within 1 ps |

The channels are N = 24.96, 26.24, 25 + (2^20 - 1)/2^20 (every fraction bit set), 25 + 370005/2^20 and 25. `make test-rtl` prints 41 passed, 0 failed.

## In ngspice

The loop decks run the compiled module through d_cosim with Icarus. `benches/loop/run.sh` compiles `rtl/lapel_mash111.sv` into `mash.vvp` in its run folder, and the deck names it by that relative, lower-case path because ngspice lowers the case of `sim_args`.

| Connection | Element | Setting |
|---|---|---|
| div_out to clk, reset source to rst_n | adc_bridge | threshold vdd/2 for both levels (no unknown state), 1 ps delays |
| channel bits | d_pullup and d_pulldown, one a bit | written by run.sh into `channel.sp` with `.param ratio` |
| modulator | d_cosim, `simulation="ivlng"` | `delay=20p` |
| p to the divider | complemented outputs, dac_bridge (40 ps edges), then sg13g2_inv_1 from the kit | restores the polarity |

Inputs are listed MSB first, because the Icarus bridge maps each vector port big-endian. The reset source holds rst_n high at the operating point and pulls it low from 0.13 ns to 1 ns, so the reset is seen as an edge whatever value the bridge gave the input at start.
