# Lock detector and p miss the band search's divider clock at slow

## What failed

Bench flow times the whole divider domain at 240 MHz (4.16 ns), the fastest that the band search can drive the divider. At the slow corner, the lock detector's `difference`, `window`, `locked`, `lock_status` and `lost` registers miss setup by 0.16 to 0.57 ns, and `p[3]` and `p[2]` settle 0.13 and 0.02 ns after the 2.8 ns that the multi-modulus divider allows after a rising `div_out` edge. Both meet at the fast corner.

## Cause

The detector's update is about 17 cells deep, since it takes the Gray decode of the synchronised reference count, the running difference, its bound check, and the window's add and compare in one cycle. `p` passes the cancellation adder and the channel-integer add after the carry registers, and it counts from the clock at the port, so the divider clock's tree (about 0.7 ns at slow) also lies in its path.

Neither block runs at 240 MHz. The lock detector and the modulator are held cleared by `loop_release` until the start-up state machine enters ACQUIRE, and from then on the modulator sets ratios of 21 to 30, so the divider runs at most 3.8 GHz / 21 = 181 MHz (5.53 ns). The band search's count runs at 240 MHz with `p` held at 0.

The repair's effort goes first to the restorer's controls (doc/notes/flow-restorer-controls.md). In a trial with those ports' output delay set to 0 in a copy of the constraints, the same paths still missed at slow, by up to 0.18 ns, while the fast corner met with 0.25 ns to spare. The flow's repair alone therefore does not close them.

A later `make flow` on the logic of commit 1cd785f, before the fixes below, also had the modulator's second accumulator miss at slow, by 0.35 ns. Its 20-bit adder came out of synthesis as a ripple carry of about 3.9 ns.

## Fix

The lock detector keeps its timing and its rules exactly, and the modulator's `p` moves by one divider cycle.

| Block | Change | Commit |
|---|---|---|
| lock detector | The difference is held in four bits, which holds every value the rules allow, and is sign-extended into the unchanged arithmetic. | defef00 |
| lock detector | Lock is tested as the new reference edges against the cycles left in the window (LockCycles less the window), which is exact because the window always stays below LockCycles. | defef00 |
| lock detector | The last cycle's reference edges wait in `window_step` and are added to the window one cycle later, so the window's add starts from flops. The lock test counts both. | 0455906 |
| modulator | Each 20-bit accumulator is split into two 10-bit halves. The upper half is added one cycle after the lower half, with the lower half's carry and the fraction's upper half registered to match. | ccc4b6d |
| modulator | Each 10-bit half is two 5-bit ripple blocks with a carry select, written in gates so that synthesis keeps it. | 5164e77 |
| modulator | The cancellation sum is registered from the carries' next values, except the newest third-stage carry, which enters the channel integer's add as its carry in. | 5164e77 |

The split accumulators give the same carries one divider cycle later, so `p` is the former sequence delayed by one cycle, and every triple sum in `tests/rtl/lapel_mash111_tb.sv` matches the figures of the whole accumulators. That test now aligns the ratio with the input taken three edges earlier rather than two. A trial with the accumulators in four 5-bit pieces (three cycles of delay) met timing but failed the model's `cli_step_of_known_sign` test (the error at the first edge was -0.45 ns against -1 ns within 0.4 ns), because the modulator's start holds the integer ratio for longer. It was not committed.

The lock detector's decisions fall on the same divider edges as before, and its test reports lock after 774 reference cycles and a loss 32.4 ns after the last reference edge, as at 3d63a60. A pipelined variant that decoded the synchronised count into a register of its own met timing more easily, but moved every decision one divider cycle later, and the loss after a stopped reference (40.4 ns) overran the test's bound of five reference periods (40 ns), so it was dropped. The fault `tests/faults/lock_detect_window_four.patch` still applies, with fuzz, and the logic bench still catches it.

## Run

Bench flow (`bash flow/run.sh`, no corners) at commit 3d63a60, through `signoff sim` with a copy of `signoff/lapel.toml` that holds bench flow, found the misses. The violators are listed in the run's `timing/setup_violators_slow.rpt`. The trial without the restorer's budget ran the stock flow on the logic of commit 1cd785f, which changes only the band search's limits, with `flow/config.mk` of commit 3d63a60 and the copied constraints given as SDC_FILE and LAPEL_SDC on the make command line, and was timed by `flow/timing.tcl`.

The fixes were checked with `make test`, `make logic` (failures 0) and `flow/run.sh` alone (figures in flow/README.md). At ccc4b6d (run with the lock detector's difference declared in four bits directly, the same logic as defef00) setup missed at slow by 0.28 ns, on the cancellation sum, whose next value then took the newest carry from a whole 10-bit ripple, and on the upper halves. At 5164e77 the divider clock meets with 0.30 ns to spare at slow (lock detector update and `p[3]`) and 1.67 ns at fast on `p`.
