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

Bench `loop` through `signoff sim`, one corner a process and two corners at a time on the 8-core host, schematic. CPU is user plus system time of each ngspice run.

| Run | tt | slow | fast |
|---|---|---|---|
| oscillator (`benches/vco.sp`, 16 bands) | 114.2 s | 79.9 s | 124.8 s |
| oscillator_load | 0.3 s | 0.4 s | 0.4 s |
| settle_start, 20 ns | 3.4 s | 3.7 s | 4.6 s |
| settle, 3 µs | 317.7 s | 293.2 s | 334.7 s |
| start, 20 ns of transistors | 100.7 s | 63.9 s | 106.3 s |
| advance, 82 ns of transistors | 342.4 s | 235.8 s | 367.4 s |
| retard, 82 ns of transistors | 391.3 s | 280.3 s | 434.4 s |
| every run (`cpu_s`) | 1270 s | 957 s | 1373 s |
| wall time of the bench | 1291 s | 970 s | 1396 s |

The three corners ran at the same time with other work on the host, and CPU times moved with the load. An earlier tt run of the same bench and cells, beside the slow run alone, took 1105 s of CPU and 1120 s of wall time, and gave the same figures.

The settling run takes about 4.4 ms a time point (71,600 points at tt). The transistor runs take 12 to 17 ms a point with KLU (25,000 to 30,000 points for the ten-cycle runs), which saved about a sixth against the default solver at tt (377 s against 451 s for run advance, with the same vctrl change to 7 µV). KLU gave no gain in the settling run.

Runs: `signoff sim signoff/lapel.toml loop` at each corner, on commit a077121.

## Kit cells on the code path

In a 100 ns behavioural run, four sg13g2_buf_1 cells between the modulator and the divider took 15 of 22 s. The modulator now drives the complement of p, and four sg13g2_inv_1 cells restore it, which halves that cost.
