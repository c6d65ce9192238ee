# Lock detector and p miss the band search's divider clock at slow

## What failed

Bench flow times the whole divider domain at 240 MHz (4.16 ns), the fastest that the band search can drive the divider. At the slow corner, the lock detector's `difference`, `window`, `locked`, `lock_status` and `lost` registers miss setup by 0.16 to 0.57 ns, and `p[3]` and `p[2]` settle 0.13 and 0.02 ns after the 2.8 ns that the multi-modulus divider allows after a rising `div_out` edge. Both meet at the fast corner.

## Cause

The detector's update is about 17 cells deep, since it takes the Gray decode of the synchronised reference count, the running difference, its bound check, and the window's add and compare in one cycle. `p` passes the cancellation adder and the channel-integer add after the carry registers, and it counts from the clock at the port, so the divider clock's tree (about 0.7 ns at slow) also lies in its path.

Neither block runs at 240 MHz. The lock detector and the modulator are held cleared by `loop_release` until the start-up state machine enters ACQUIRE, and from then on the modulator sets ratios of 21 to 30, so the divider runs at most 3.8 GHz / 21 = 181 MHz (5.53 ns). The band search's count runs at 240 MHz with `p` held at 0.

The repair's effort goes first to the restorer's controls (doc/notes/flow-restorer-controls.md). In a trial with those ports' output delay set to 0 in a copy of the constraints, the same paths still missed at slow, by up to 0.18 ns, while the fast corner met with 0.25 ns to spare. The flow's repair alone therefore does not close them.

## Fix

This has not been mended, because the fix lies in the RTL or in the project's timing modes, not in the flow's settings. Either the detector's update is pipelined and `p` is taken from registers, or the logic is timed in two modes: band search at 4.16 ns with the loop side held, and the running loop at 5.53 ns. The flow keeps one mode at 4.16 ns until the project decides.

## Run

Bench flow (`bash flow/run.sh`, no corners) at commit 3d63a60, through `signoff sim` with a copy of `signoff/lapel.toml` that holds bench flow. The violators are listed in the run's `timing/setup_violators_slow.rpt`. The trial ran the stock flow on the logic of commit 1cd785f, which changes only the band search's limits, with `flow/config.mk` of commit 3d63a60 and the copied constraints given as SDC_FILE and LAPEL_SDC on the make command line, and was timed by `flow/timing.tcl`.
