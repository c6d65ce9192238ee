# Band search ran the wrong way

## What failed

The first cut of `lapel_band_search` took band 0 as the slowest band and cleared a bit of the band code when the count came out above the target.

## Cause

Each bit of the oscillator's bank switches capacitance in, so band 0 is the fastest (up to 3.593 GHz at tt in the sign-off run of commit 1f92956) and band 15 the slowest. The oscillator bench says so, but the search and its testbench's behavioural oscillator had both been written with the opposite order, so the testbench passed.

## Fix

The search works on a frequency rank, and the band is the inverted rank. The testbenches' behavioural oscillators now put band 0 at the top, and the edge cases name the fastest and slowest bands.

## Run

`make test-rtl`: `tests/rtl/lapel_band_search_tb.sv` 238 passed and `tests/rtl/lapel_top_tb.sv` 74 passed with the corrected order.
