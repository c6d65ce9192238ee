# Duty mismatch bench

Bench duty_mismatch judges the row duty_sigma, the spread of the restorer's duty at the 50 % code under device mismatch. It is the case in50_code8 of benches/duty/run.sh, run as `bash benches/duty/run.sh mismatch`, with the same cells, deck, sequencer and checks as bench duty.

Each sample starts from reset with a 50 % input, searches the trim, detects the period, runs the path check and raises ready. The code is 8 from reset, and the duty at `wclk` is read over the sequencer cycle that follows ready by one (about 9 word cycles), after which the run stops. A sample simulates about 193 ns and took 434 to 441 s of CPU at tt with six other simulations on the machine. The bench's time-out is 20 minutes.

## Mismatch

The row's samples = 10 makes signoff run the command ten times at tt. For each sample it writes a header that loads the kit's mismatch sections (mos_tt_mismatch and the like from corner*.lib) and sets `.option seed`, with the seed also in SIGNOFF_SEED. The kit's mismatch subcircuits draw each device's threshold, mobility, width and length with agauss on the instance, so every transistor of the restorer, its standard-cell drivers and its loads gets its own draw, and the seed fixes the draw. The script fails without a seed or without a mismatch section in the header, since a nominal run would give one sigma of zero.

## Figures

| Figure | Meaning |
|---|---|
| duty_50_pct | duty at `wclk` at code 8, in percent |
| ready_ns | from the word clock's start to the rising edge of ready |
| trim_code, period_steps, offset_half_steps | trim, P and the path correction at one period, as the sequencer found them |
| cpu_s, run_s | CPU time of ngspice and Icarus, and wall time |

`signoff sim signoff/lapel.toml duty_mismatch --corner tt --samples 3 -j 3` runs the first three seeds. Its run at commit 4a5aa7e gave these samples. Trim, period and correction came out equal, while the duty and the widths at the output flop's `set` and `rst` inputs differ, which shows that the draw reaches the restorer.

| Seed | duty_50_pct | Width at set, ps | Width at rst, ps | CPU, s |
|---|---|---|---|---|
| 1 | 47.91 | 279.5 | 319.3 | 434.1 |
| 2 | 49.32 | 283.2 | 295.4 | 440.6 |
| 3 | 48.67 | 298.9 | 316.9 | 439.6 |

The sigma of these three is 0.71 %. These runs used the restorer cells before commit ce7f417. With the cells of commit ce7f417, seed 1 ended in FAIL with a path check of four half steps, and after the check's reach was raised to six (doc/notes/duty-cal-reach.md) seeds 1 and 2 read 49.49 and 49.42 % (430 to 545 s of CPU). All ten samples have not been run.
