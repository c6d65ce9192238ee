# Block benches at the crossing corners

Each sign-off corner moves process, supply, temperature and passives together, so a block that depends on two of them in opposite directions is not checked at its worst case. `make crossings` runs the shortest bench of every block at four corners that separate them. Supply and temperature of the last two are those of the matching sign-off corner.

| Corner | Process | vdd, V | Temperature, °C | res, cap, hbt |
|---|---|---|---|---|
| slow_cold | ss | 1.14 | -40 | typical |
| fast_hot | ff | 1.14 | 125 | typical |
| ss_bcs | ss | 1.14 | 125 | bcs |
| ff_wcs | ff | 1.26 | -40 | wcs |

## Benches

Every block deck runs at every corner. Bench duty, the restorer with its sequencer, takes about 25 minutes of CPU a corner and runs at fast_hot and slow_cold, where the restorer's lines are fastest and slowest. The loop and model benches take 15 to 50 CPU minutes a corner and are not run.

| Bench | Deck | Blocks | Rows |
|---|---|---|---|
| duty | benches/duty/run.sh (fast_hot and slow_cold only) | dcc_restorer with the sequencer in Icarus, one case from reset at a 30% then a 70% input | duty_accuracy, duty_ready (stretch) |
| vco | benches/vco.sp | vco, vco_buf, loop_filter on vctrl, and the first div23_cml and div2_tspc as loads | vco_low_end, vco_high_end, band_overlap, oscillator_stress |
| div | benches/div.sp | div23_cml and div23 in the mmd | divider_ratio_16, divider_ratio_31 |
| pump | benches/pump.sp | pump, with bias_gen, ref_buf, pfd and loop_filter in the locked run | reference_spur |
| pfd | benches/pfd.sp | pfd into the pump | none |
| ref_buf | benches/ref_buf.sp | ref_buf | none |
| bias_gen | benches/bias_gen.sp | bias_gen | none |
| div2 | benches/div2.sp | div2_tspc, lane and word stages | none |
| dcc_paths | benches/dcc/paths.sp | dcc_restorer in generation: dcc_buf, dcc_div2, dcc_oneshot, the delay lines (dcc_coarse, dcc_fine, dcc_mux2, dcc_mux4), dcc_outff | none |
| dcc_div2 | benches/dcc/div2.sp | dcc_div2 behind dcc_buf | none |
| dcc_outff | benches/dcc/outff.sp | dcc_outff, dcc_count | none |

The detector flops (dcc_tspc) load the lines in dcc_paths, but detection itself is run only by bench duty.

## Running

`make crossings` builds the tools, writes build/crossings/crossings.toml and runs `signoff sim` once for each bench and corner, each in its own folder under build/crossings/runs. CROSSINGS_JOBS (default 2) sets how many runs share the machine, and each run uses one ngspice thread. CROSSINGS_BENCHES runs only the benches that it names (for example `make crossings CROSSINGS_BENCHES="div duty"`), and CROSSINGS_DIR moves the folder. The configuration includes signoff/lapel.toml, adds the four corners and the decks that sign-off does not list, and is never placed in signoff/, because CI runs every configuration there.

build/crossings/results.txt starts with the date and commit, and holds, for each run, the corner line that signoff wrote at the top of the deck (of bench duty, its header), every figure the run printed (a repeated name as its range), the echo lines that carry counts without a `name = value` form, and the verdict of each row. A run fails if signoff reports a fault, if a row is missed or not measured, if no figure was printed, or if the deck does not hold the corner's models, temperature and supply. A stretch row that is missed (duty_ready) is listed in the run's status but does not fail it. Every run is made before the target exits, and it exits non-zero if any run failed.

The restorer decks preset a time to -1 and count a measure that finds no edge as a missing edge or a bad cycle. The configuration lists those measures under may_fail (t_up, t_down and peak in dcc_paths, t_again in dcc_outff), because signoff would otherwise void the run. dcc_paths always has failed t_up measures, because it also searches tap 16 on the shortest setting, where no edge is expected.

## Results

One run of `make crossings CROSSINGS_JOBS=4` on 2026-12-21 at commit 375a583, on the schematic with estimated wire loads, beside other simulations on the 8-core machine. It took 1810 s of wall time and 7237 s of CPU summed over the 40 runs (vco about 580 s a corner, dcc_paths 500 s, div 250 s, pump 190 s, pfd 130 s, the rest under 90 s). Two runs failed, both of bench div. Every run's deck carried the corner's MOS, resistor, capacitor and HBT libraries, temperature and supply.

After the converter of div23_cml and the divider bench were mended, bench div was run again with `make crossings CROSSINGS_BENCHES=div` at commit 9bc6d34 (2 runs at a time, 257 s of wall time, 441 s of CPU, 109 s to 114 s a corner), and every divider row and figure below comes from that run. All four runs met their rows.

Bench vco, which loads the oscillator buffer with the first div23_cml, was run at ss_bcs at commit 4cf54f5 with the mended cell and again with the cell of commit 8ea09de (222 s of CPU each). Its rows did not move beyond the fourth digit (low end 3.051 GHz, high end 3.720 GHz, band overlap 54.42%, stress 1.268 V in both runs), as the cell's clock inputs were not changed. The other blocks' decks were not run again.

Bench duty was run once at fast_hot and slow_cold with `make crossings CROSSINGS_BENCHES=duty` at commit 96e8413 (2 runs at a time, 1038 s of wall time, 2032 s of CPU). Both runs met duty_accuracy and duty_ready.

| Figure | slow_cold | fast_hot |
|---|---|---|
| duty_error_pts (30% and 70% inputs), points | 2.84 (2.74, 2.84) | 1.23 (1.20, 1.23) |
| ready_ns | 160.07 | 144.07 |
| trim code, period in fine steps, path correction in half steps | 0, 41, -2.5 | 0, 58, -0.5 |
| set and reset pulse width at the output flop, ps | 363 to 405, 365 to 426 | 212 to 215, 202 to 204 |
| restorer supply power, mW | 2.03 | 2.18 |
| CPU, s | 1038 | 994 |

| Bench | slow_cold | fast_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|
| vco | rows met | rows met | rows met | rows met |
| div (commit 9bc6d34) | rows met | rows met | rows met | rows met |
| duty (commit 96e8413) | rows met | rows met | not run | not run |
| pump | row met | row met | row met | row met |
| pfd, ref_buf, bias_gen, div2, dcc_div2 | ran | ran | ran | ran |
| dcc_paths | ran, no missing edge | ran, 5 missing edges | ran, no missing edge | ran, 1 missing edge |
| dcc_outff | ran, 1 bad cycle a code | ran | ran, 1 bad cycle a code | ran |

### Rows

The tt, slow and fast columns are those of the README, except the divider's, which come from bench div at commit 9bc6d34 with signoff/lapel.toml (107 s to 114 s of CPU a corner). The README's pump figures were made before the pump's replica and the pump bench's vctrl load were changed, so they are not repeated here.

| Row | Limit | slow_cold | fast_hot | ss_bcs | ff_wcs | tt | slow | fast |
|---|---|---|---|---|---|---|---|---|
| vco_low_end, GHz | at most 3.12 | 2.931 | 2.904 | 3.051 | 2.789 | 2.913 | 2.830 | 3.000 |
| vco_high_end, GHz | at least 3.28 | 3.588 | 3.575 | 3.720 | 3.472 | 3.593 | 3.483 | 3.718 |
| band_overlap, % | at least 30 | 54.9 | 56.1 | 54.4 | 61.0 | 58.4 | 50.6 | 63.3 |
| oscillator_stress, V | at most 1.6 | 1.309 | 1.230 | 1.268 | 1.363 | 1.300 | 1.227 | 1.417 |
| divider_ratio_16, cycles | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| divider_ratio_31, cycles | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| reference_spur, dBc | at most -40 | -64.5 | -64.1 | -61.4 | -66.7 | | | |

The passives move the tuning range more than the transistors do. At ss_bcs the low end rises to 3.051 GHz, 69 MHz inside its limit, and at ff_wcs the high end falls to 3.472 GHz, 192 MHz inside.

### Figures without a row

| Figure | slow_cold | fast_hot | ss_bcs | ff_wcs | tt, slow, fast (README) |
|---|---|---|---|---|---|
| vco: gain over the locking bands, MHz/V | 151 to 183 | 175 to 206 | 144 to 172 | 173 to 205 | 161 to 188, 158 to 182, 160 to 198 |
| vco: reach up, down, MHz | 30.0, 36.8 | 36.8, 37.2 | 33.8, 37.9 | 37.9, 41.3 | 35.9, 40.0; 28.7, 35.7; 46.1, 46.2 |
| vco: differential amplitude, V | 1.00 to 1.15 | 0.83 to 1.02 | 0.98 to 1.18 | 0.94 to 1.12 | 0.97 to 1.15, 0.81 to 1.01, 1.08 to 1.31 |
| vco: oscillator and buffer current, mA | 6.20, 1.66 | 6.60, 2.13 | 6.66, 1.89 | 7.13, 2.22 | 6.85, 2.07; 5.67, 1.64; 8.30, 2.58 |
| vco: start-up, ns, and loop gain at band 15 | 1.81, 2.95 | 1.81, 2.40 | 1.73, 2.62 | 1.72, 2.98 | 1.65, 2.86; 2.40, 2.12; 1.30, 3.65 |
| vco: divide ratio of the loads | 2.00 | 2.00 | 2.00 | 2.00 | |
| pump: Icp·R1, V | 1.027 | 1.062 | 1.030 | 1.150 | |
| pump: up and down current at vmid, µA | 94.0, 94.0 | 95.0, 95.0 | 101.9, 101.9 | 96.1, 96.0 | |
| pump: worst up and down mismatch, % | 0.11 | 0.92 | 2.71 | 0.08 | |
| pump: oscillator gain at band 8, MHz/V | 168 | 178 | 169 | 166 | |
| div: clock to div_out, ps | 741 | 538 | 779 | 447 | 564, 778, 432 |
| div: modulus loop, ps | 355 | 311 | 366 | 280 | 314, 391, 260 |
| div: supply current, mA | 1.37 | 1.51 | 1.46 | 1.55 | 1.52, 1.28, 1.79 |
| div: alternating 21 and 26, cycles in error | 0 | 0 | 0 | 0 | 0, 0, 0 |
| div: out1 high time of 526 ps, ps | 267 to 275 | 305 to 309 | 247 to 262 | 302 to 310 | 292 to 300, 278 to 284, 298 to 302 |
| div: out1 least peak and largest low level, V | 1.16, -0.04 | 1.16, -0.01 | 1.16, -0.02 | 1.28, -0.02 | 1.23, -0.02; 1.16, -0.01; 1.29, -0.02 |
| div: least differential peak of q, mV | 227 | 206 | 170 | 270 | 251, 174, 297 |
| pfd: gain near zero and over ±200 ps, µA | 97.9, 95.6 | 96.3, 95.1 | 105.9, 104.2 | 100.6, 96.5 | |
| pfd: up and down width at zero phase, ps | 417, 412 | 279, 279 | 431, 429 | 218, 217 | |
| pfd: reset delay, ps | 230 | 148 | 234 | 117 | |
| ref_buf: duty at 1 V and 0.5 V swing, % | 49.3, 46.0 | 49.6, 48.8 | 49.4, 47.5 | 49.5, 48.6 | |
| ref_buf: rise delay at 1 V and 0.5 V swing, ps | 223, 506 | 154, 216 | 227, 381 | 132, 205 | |
| bias_gen: start-up from en, ns | 171 | 314 | 499 | 89 | |
| bias_gen: iref at the corner's supply, µA | 18.99 | 18.68 | 20.58 | 19.25 | |
| bias_gen: worst iref error, %, and vmid error, mV | 0.87, 0.56 | 0.09, 0.42 | 0.61, 0.70 | 0.20, 0.34 | |
| div2: lane and word duty, % | 53.3, 49.0 | 46.9, 48.4 | 38.4, 48.2 | 48.4, 49.3 | |
| div2: lane out to outb skew, ps | 9.5 | -0.8 | -1.6 | 0.3 | |
| dcc_div2: REFB after REF, REF high, ps | 1247, 1222 | 1248, 1218 | 1247, 1205 | 1248, 1227 | |
| dcc_div2: highest REF and REFB while det is low, mV | 0.66, 0.60 | 1.09, 1.05 | 0.77, 0.76 | 0.99, 0.97 | |
| dcc_paths: narrowest set or reset line pulse, ps | 414 | 191 | 391 | 51 | |
| dcc_paths: missing edges | 0 | 5 | 0 | 1 | |
| dcc_outff: set and reset delay at code 8, ps | 276, 284 | 185, 179 | 279, 274 | 146, 148 | |
| dcc_outff: largest delay shift at codes 5 and 11, ps | 4.5 | 4.3 | 5.0 | 3.6 | |
| dcc_outff: bad cycles at each code | 1 | 0 | 1 | 0 | |

In dcc_div2 both outputs stay below 1.1 mV from 0.3 ns after det falls until it rises, and toggle again after that, and the dcc_count sequence after each output pulse is the same at every corner.

## Failures

### Divider at ss_bcs (mended)

At commit 375a583 the mmd miscounted on every output cycle. Ratio 16 gave 28 input cycles, ratio 31 gave 32, and the alternating case about 24 and 40, so every count_err read 9, and signoff voided the run. The first cell's out1 carried narrow, low pulses that cell 2 missed. The 6 µm pmos mirror of the out converter left its input pair without headroom, and bcs passives raise its current by 11% (div-converter-mirror-headroom). The mirror is now 10 µm, out1 swings from rail to rail at every corner, and bench div counts correctly at ss_bcs.

### Divider at slow_cold (mended)

At commit 375a583 ratios 16 and 31 counted correctly, but the deck's operating points did not converge at ss and -40 °C, and the run that alternates 21 and 26 had no data, so signoff voided the deck. Each run now starts from zero with a 0.5 ns supply ramp and counts from the third output cycle (div-bench-operating-point), and bench div meets both rows at slow_cold.

### Restorer lines at fast_hot and ff_wcs

In dcc_paths at fast_hot, the reset line carries no pulse at the longest setting (tap 15, three fine loads and the half step) at any of the four trim codes, and tap 16 carries none at trim 3, which makes 5 missing edges. The set line and the shortest setting are intact, with 191 ps at their narrowest. At ff_wcs only trim 3 loses the reset pulse (51 ps wide, below 90% of vdd), as at fast in dcc-line-narrowing-fast. The pulse narrows in each loaded fine cell when the transistors are fast, and at 125 °C with 1.14 V this reaches trims 0 to 2 as well. Bench duty at fast_hot (commit 96e8413) chooses trim 0 with a period of 58 fine steps, and its reset line carries pulses of 202 ps to 204 ps at every code, so the settings in use there do not reach the failing ones.

### Output flop window at slow_cold and ss_bcs

dcc_outff reads one bad cycle for each code at slow_cold and ss_bcs. It is the last checked cycle, in which the output's next rise (about 8.78 ns plus a 276 ps set delay) falls after the 9 ns end of the run, so t_again finds nothing and the deck counts the cycle as bad. Cycles 2 to 5 are good at every corner, and codes 5 and 11 keep code 8's delays within about 5 ps. The flop works, and the deck's run is too short for slow transistors. The deck now runs to 10 ns, and every checked cycle of every code is good at slow_cold and ss_bcs (`signoff sim` of the crossings configuration, bench dcc_outff at each of the two corners, 2026-12-21).

### Lane duty at ss_bcs

div2 reads 38.4% duty on the lane output at ss_bcs, the same as at slow (div-lane-duty). It has no row.
