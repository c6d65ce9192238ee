# Run time of the closed loop

A 20 ns slice of the closed loop was timed at tt with every block as transistors except div2_tspc, which did not exist yet and ran as its behavioural stand-in. The slice was the start run of the first version of `benches/loop/run.sh`, with the pump disabled, `method=trap`, `set xtrtol=7` and one thread.

| Deck content | Count |
|---|---|
| MOSFETs (PSP), 8 of them in the kit inverters that carry p | 341 |
| rppd resistors | 61 |
| cap_cmim capacitors | 32 |
| inductors (coil model) | 2 |
| XSPICE instances (modulator, bridges, channel bits, two div2_tspc stand-ins) | 34 |

| Run | Blocks as transistors | Time points | CPU |
|---|---|---|---|
| `hand/slice4` | all but div2_tspc | 6,640 | 92.5 s |
| `hand/slice2`, pump on, XSPICE trtol of 1 | all but div2_tspc | 15,925 | 186.3 s |
| `hand/slice2/start/x7.sp`, same with `xtrtol=7` | all but div2_tspc | 6,850 | 80.6 s |
| `hand/slice3` | bias_gen, ref_buf, pfd, pump, loop_filter | 4,082 | 24.8 s |
| `hand/run5`, settle, 3 µs | none | 614,212 | 248 s |

The runs were hand runs of the whole transistor loop at tt on the circuits of commit a077121, kept outside the repository. A time point of the transistor loop costs about 14 ms, roughly 40 µs for each MOSFET, and the tank and CML edges set about 100 points a 3.2 GHz cycle. XSPICE lowers trtol to 1 wherever a deck holds A devices, which more than doubled the points, so the decks set `xtrtol` back to the analog default of 7.

## Projection

At 92.5 s for 20 ns, a transistor settling run of 2.5 to 3.5 µs takes 11,600 to 16,200 s (3.2 to 4.5 hours) at typical, against the 20 minutes a corner that the plan allows. The settling run therefore cannot be on transistors at any corner, typical included, and the two-run path applies everywhere.

Keeping only the oscillator and dividers behavioural did not help while the stand-in oscillator made an RF waveform. With bias_gen, ref_buf, pfd, pump and loop_filter as transistors the slice took 24.8 s, so 3 µs would have taken about 3,700 s, because the sine forced 50 points a 3.2 GHz cycle. The stand-in of the two-run bench carries the phase alone (`loop-two-run.md`), and its time step follows the detector and pump edges.

## Two-run bench

Bench `loop` through `signoff sim`, one corner a process and two corners at a time beside other work on the 8-core host, commit 0bf2c4f, schematic. CPU is user plus system time of each ngspice run, and the model bench's share is its own `cpu_s`.

| Run | tt | slow | fast |
|---|---|---|---|
| model (`benches/model/run.sh`, the loop's keys) | 202.3 s | 176.6 s | 202.5 s |
| oscillator_load | 0.2 s | 0.2 s | 0.2 s |
| start, 45 ns of transistors | 63.0 s | 54.4 s | 56.8 s |
| settle_start, 20 ns | 2.6 s | 2.4 s | 2.6 s |
| settle, 3 µs | 186.1 s | 166.7 s | 176.9 s |
| hold, about 86 ns of transistors | 113.1 s | 93.3 s | 103.3 s |
| advance | 115.3 s | 91.3 s | 106.0 s |
| retard | 108.3 s | 99.2 s | 115.0 s |
| every run (`cpu_s`) | 791 s | 684 s | 763 s |

The plan allows bench loop 20 minutes of CPU a corner under CI's load, which runs about 30% over a quiet host. At that rate the three corners would take about 1030, 890 and 990 s. The settling run and the four transistor runs take 589, 507 and 561 s of them.

At tt the settling run took 2.6 ms a time point (71,637 points) and run hold 8.0 ms a point with KLU (14,056 points). KLU saved about a sixth against the default solver at tt in an earlier version of the bench (377 s against 451 s for run advance, with the same vctrl change to 7 µV), and gave no gain in the settling run.

## Kit cells on the code path

In a 100 ns behavioural run, four sg13g2_buf_1 cells between the modulator and the divider took 15 of 22 s. The modulator now drives the complement of p, and four sg13g2_inv_1 cells restore it, which halves that cost.
