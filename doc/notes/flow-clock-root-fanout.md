# Sequencer clock root drove 16 buffers

## What failed

With `CTS_BUF_DISTANCE` at 100 µm, the tree builder left the root buffer of `dcc_clk` driving 16 leaf buffers, twice the fanout limit of 8 in the kit's Liberty. `report_check_types` flagged it at both corners.

## Cause

The sequencer's 67 sinks lie within about 90 by 160 µm, so every branch of the H-tree below the root was shorter than the distance between buffers and got no buffer of its own.

## Fix

`CTS_BUF_DISTANCE` is 50 µm in `flow/config.mk`, which places buffers at the branch points. No clock buffer then drives more than 8 loads, and bench flow prints `electrical_violations = 0`.

## Run

The stock flow up to `make cts` with `CTS_BUF_DISTANCE=100` on the make command line and otherwise the files of commit 3d63a60 gave the root a fanout of 16. Bench flow at commit 3d63a60 (50 µm) printed no electrical violation at either corner.
