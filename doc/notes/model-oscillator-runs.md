# Oscillator runs of the model bench

## What failed

Bench model ran the oscillator bench whole (every band at five control voltages) although the model locks in only a few bands. Bench loop ran it again through `MODEL_LOOP_ONLY=1` to fit one band, and the pump fault's reruns of bench model ran it at every corner, so the full sweep ran four times a corner. Its frequencies were also read before the coupled varactor nodes had settled (doc/notes/vco-control-settling.md).

## Fix

The model bench now measures the oscillator in two runs of `benches/vco.sp`, with the same presets, trial runs, window and correction as bench vco.

| Run | Mode | What it runs |
|---|---|---|
| `oscillator` | 1 | the settled run of band 7 at vdd/2 (100 ns here), then every band at vdd/2 |
| `oscillator_fit` | 2 | the bands that `lapel_model bands` names, at vlo, vdd/2 - 50 mV, vdd/2 + 50 mV and vhi, from the first run's presets |

The band search holds vctrl at exactly vdd/2, so a band that the loop never locks in needs its frequency there alone. `lapel_model bands` runs the Verilated search on the parameter file with every band at vdd/2 and the loop's keys, and names the band chosen at each lock-time channel and the band nearest each fractional-spur channel. The parameter file holds the window keys of those bands only, and the model stops with an error that names the band if any other band is used away from vdd/2. With `MODEL_LOOP_ONLY=1`, bench loop passes its target in `MODEL_LOOP_TARGET`, and the one band nearest it is fitted.

The settled run stops at 100 ns in the model bench, against 200 ns in bench vco, because only its presets and the coupled nodes' level are used here. At tt that level is 0.4 mV from the 200 ns value, which moves a frequency by about 0.07 MHz.

The locked runs and `step` now run the oscillator in the forced band from the start. Before the override write lands, the logic drives its reset and search bands, and the frozen start used to run those at the lock voltage. On the test parameter file every figure is unchanged to five digits except `frac_spur_dbc` (-69.395 to -69.391 dBc).

## Results

Bench model at commit c158d08, tt, under a machine load of about 9 on 8 cores, against the bench before this change under the same load.

| | Before | After |
|---|---|---|
| bands fitted across the window | 16 | 3 (5, 7 and 9) |
| bands chosen at N 24.96, 25.6 and 26.24 | 10, 7, 5 | 9, 7, 5 |
| bandwidth_mhz | 1.697 | 1.733 |
| phase_margin_deg | 55.98 | 56.02 |
| lock_time_us | 16.59 | 16.58 |
| jitter_ps | 0.962 | 0.957 |
| frac_spur_dbc | -69.47 | -69.56 |
| CPU of the oscillator runs, s | 242 | 170 |
| CPU of the bench, s | 460 | 390 |
| CPU of bench loop's call of the bench, s | not run | 195 |

The bands at vdd/2 read about 10 MHz lower than before, so the search chooses band 9 at N 24.96 where it chose band 10.

At slow and fast, with the same decks and load:

| | slow | fast |
|---|---|---|
| bands fitted across the window | 3, 5 and 7 | 8, 9, 10 and 12 |
| bands chosen at N 24.96, 25.6 and 26.24 | 7, 5, 3 | 12, 10, 8 |
| bandwidth_mhz | 1.693 | 1.846 |
| phase_margin_deg | 55.35 | 55.82 |
| lock_time_us | 16.58 | 16.59 |
| jitter_ps | 1.016 | 0.940 |
| frac_spur_dbc | -71.10 | -68.38 |
| CPU of the oscillator runs, s | 170 | 185 |
| CPU of the bench, s | 369 | 404 |

With `tests/faults/pump_output_mirror_halved.patch` applied, bench model at tt gives a bandwidth of 0.833 MHz, so loop_bandwidth still fails, in 401 s of CPU.

## Run

`signoff sim signoff/lapel.toml model --corner tt`, schematic. Bench loop's call was made by hand with `MODEL_LOOP_ONLY=1 MODEL_LOOP_TARGET=3.169107e9` on the same corner files, and `lapel_model fit --target` and `step` ran on its parameter file.
