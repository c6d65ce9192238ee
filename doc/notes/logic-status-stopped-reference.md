# Status read locked and ready with the reference stopped

## What failed

With the reference stopped after lock, the divider-domain `lock` fell within 6 divider cycles, but STATUS still read lock and `dcc_ready`, and the restorer's `dcc_out_en` and `dcc_ready` stayed high for the whole stop.

## Cause

The STATUS copies of lock and `dcc_ready` pass synchronisers on the reference clock, and the duty-cycle sequencer runs on the reference halved. With the reference stopped none of them can change, while the phase detector sees only divider edges, vctrl falls to the bottom of its window and the oscillator runs tens of MHz low.

## Fix

The lock detector keeps a second copy of its lock flop, `lock_status`, used only to clear flops. It clears the STATUS synchronisers of lock and `dcc_ready` asynchronously when it falls, and they still rise through two reference flops. `dcc_out_en` and `dcc_ready` are the sequencer's outputs gated with the divider-domain lock in `lapel_top`, so they need no sequencer clock to fall. The start-up sequencer keeps its own plain synchroniser of lock, since it cannot act without the reference anyway.

## Run

`make logic` (bench logic, case "stopped reference, status", tt parameters) at commit 24770c1: STATUS lock and `dcc_ready`, `dcc_out_en` and `dcc_ready` all fell 6 divider cycles after the last reference edge, stayed low for the 2 µs stop, and the loop relocked 15.59 µs after the reference returned. The same bench on the logic of commit f733061 fails the four checks (none fell during the stop). `make test-rtl` (`tests/rtl/lapel_top_tb.sv`) reads STATUS during a stop as well.
