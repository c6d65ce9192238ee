# Retune run

The retune run takes the duty-cycle restorer on transistors through the lock, retune and relock sequence of bench logic's retune duty case. The restorer (`circuits/dcc_restorer.sp` with the cells of signoff's netlist for the corner) is fed by a word clock that runs while the loop is locked and stops while it is not, and its sequencer `lapel_dcc_seq` runs in Icarus through d_cosim, as in bench duty. Lock and the word clock's stops and restarts follow the timeline that the logic bench writes, with the waits shortened. The run prints the duty at each code after each lock and the time from each lock to ready.

The run is long and is not part of sign-off or CI.

## Stimulus

The logic bench's case locks at N 24.96, writes the DUTY codes 5 to 11, retunes to 26.24, writes them again after relock, retunes back to 24.96 and writes them a third time. Its timeline gives three locked segments. For each one the run takes the word period, the model's time from lock to ready, and the codes written. It also takes the delay from a CHANNEL write to the fall of lock (20 ns in the model).

| Signal | Source |
|---|---|
| word clock | clipped sine with 60 ps edges and a 40% duty, 50 Ω and 20 fF of route as in bench duty, at the channel's word rate (N · 125 MHz / 4: 780 MHz at N 24.96 and 820 MHz at 26.24) |
| word clock gate | on 4 ns before each lock, off at the segment's end, each time at the middle of a low phase so that no runt reaches the restorer |
| lock | high from 4 ns after the word clock starts until 20 ns after it stops, as the model's CHANNEL write and fall of lock |
| sequencer clock and reset | 62.5 MHz, reset released at 2 ns |
| code | a stepper in `retune_top.sv` gives the segment's codes one sequencer cycle each once ready is high, and holds the last code until then |

`retune_top.sv` puts lock through the same two-flop synchroniser into the sequencer as `lapel_top` does, and gates out_en and ready with lock as `lapel_top` does. The codes go straight to the sequencer's code input and do not pass through `lapel_regs`. The logic bench's case covers the register write and its crossing into the sequencer's domain, so this run covers the restorer and the sequencer after that crossing.

### Shortened waits

A transistor run of the model's timeline (15.6 µs out of lock at each retune, 400 ns per code) would take hours, so the run keeps the order of events and shortens every wait to what the sequencer needs:

- out of lock, 52 ns from the stop of the word clock to its restart (the model's 20 ns to the fall of lock, then 32 ns), so that the synchronised lock is low for at least one sequencer cycle;
- from lock to the segment's end, the model's lock to ready plus 48 ns, then one sequencer cycle for each code and two more;
- each code holds for one sequencer cycle, as in bench duty.

`RETUNE_CODES` cuts a segment's codes to an evenly spaced subset. The tt run below gives code 8 alone after the first lock (which only brings the restorer to RUN before the first retune), all seven codes after the relock at 26.24 and codes 5, 8 and 11 after the relock at 24.96, to keep the run near an hour of CPU.

## Running

`make retune` (corner `RETUNE_CORNER`, default tt, and `RETUNE_CODES`, default `0:8 2:5,8,11`) builds everything, runs bench logic for its timeline, has signoff write the corner's header, netlist and .spiceinit as `make duty-sweep` does, and runs benches/retune/run.sh beside them into build/retune/CORNER.

The signoff run prints no figures and therefore fails, which is expected, since only its corner files are used. `RETUNE_TRIAL=30e-9` ends the deck at that time and prints only the CPU, to size a run. `RETUNE_STEP` sets the largest time step (10 ps, as in bench duty) and `RETUNE_INPUT_DUTY` the word clock's duty.

## Measurements

The duty at `wclk` is read by `lapel_measure duty` at vdd/2 from 4 ns after a code takes effect to 0.3 ns before the next, as in bench duty. Ready is timed from the crossing of lock at vdd/2 to the rise of ready. The detection count is the number of rises of the sequencer's `det` between lock and ready. The output edges out of lock are the edges at `wclk` from 2 ns after the fall of lock (after reset, for the first segment) to the rise of out_en.

The script fails with a message when ngspice reports an error or stops early, when the sequencer ends in FAIL, when ready does not rise exactly once in each segment or rises after the word clock has stopped, when a code's window runs past the stop, or when a window holds no output cycle.

| Figure | Meaning |
|---|---|
| ready_ns_S | lock to ready, where S is lock_24p96 (the first lock), relock_26p24 or relock_24p96 |
| detections_S | rises of `det` between lock and ready |
| output_edges_unlocked_S | edges at `wclk` out of lock and through detection |
| period_steps_S, offset_half_steps_S, trim_code_S | the sequencer's period, path correction and trim once ready |
| duty_pct_S_codeC | duty at `wclk` at code C |
| duty_error_pts | largest distance of any code's duty from code × 6.25% |
| duty_error_relock_pts | the same over the two relocks |
| simulated_ns, cpu_s | simulated time and the CPU of ngspice and Icarus together |

## Results
One run at tt on the schematic restorer (signoff's netlist, estimated wire loads), from commit 6ae62f6 with the timeline of bench logic at commit 21ab608, with `RETUNE_CODES="0:8 2:5,8,11"`. It simulated 1080.8 ns and took 4689 s of CPU (78 minutes, 4.3 s a simulated ns), with the machine's load average near 8 when it started. A 30 ns trial of the same deck took 125 s.

| Figure | After the first lock, N 24.96 | After the relock at N 26.24 | After the relock at N 24.96 |
|---|---|---|---|
| lock to ready, ns | 184.7 | 191.8 | 191.2 |
| detections between lock and ready | 0 (det high from reset) | 1 | 1 |
| output edges out of lock and through detection | 0 | 0 | 0 |
| period in fine steps, path correction in half steps, trim | 56, -0.5, 0 | 53, -1.5, 0 | 56, -0.5, 0 |
| duty at code 5, % (31.25) | | 30.32 | 31.92 |
| duty at code 6, % (37.50) | | 37.10 | |
| duty at code 7, % (43.75) | | 45.34 | |
| duty at code 8, % (50.00) | 48.07 | 50.41 | 48.07 |
| duty at code 9, % (56.25) | | 54.05 | |
| duty at code 10, % (62.50) | | 60.67 | |
| duty at code 11, % (68.75) | | 66.22 | 68.67 |

The largest duty error is 2.53 points (code 11 at N 26.24), inside the ±4 points of the duty requirement. At 820 MHz the errors are larger than bench duty's 1.61 points at 800 MHz and tt. The same detection gives both the largest error (code 11, -2.53) and a positive one (code 7, +1.59), so the spread is not a single offset. The period found after the second relock is the one found after the first lock, and code 8 reads the same 48.07% in both.

The logic bench's case on the restorer model gives, at the same codes, ready 191.1, 166.8 and 183.1 ns after each lock and a largest error of 0.50 points, within its quantisation bound (benches/logic/README.md).
