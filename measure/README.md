# Measurement code

`lapel_measure` reads a waveform written by ngspice's `wrdata` and prints figures for the benches. The library behind it has four parts: `waveform` reads the file into columns, `crossings` finds level crossings, `measures` holds one function a measure, and `stress` reads the project's subcircuits and finds the largest voltage across a device. `main.cpp` is the command line alone.

## Input

The file is written after `set wr_singlescale` and `set wr_vecnames`. The first line names the columns, the first of which is time, and every further line holds one number a column, in seconds and volts. Signals are named exactly as in the header, for example `v(out)`. Blank lines are skipped.

A crossing of a level is found where consecutive samples pass from not above the level to above it (rising) or back (falling), and its time is interpolated linearly between the two samples. Rising and falling crossings therefore alternate.

A window given by `--from` and `--to` must lie inside the data. Ends that miss the record by up to a part per million of its length are moved onto it, because wrdata prints nine significant digits.

## Commands

```
lapel_measure COMMAND FILE SIGNAL... OPTIONS
```

| Command | Signals | Options | Figures |
|---|---|---|---|
| `duty` | SIG | `--level V` `[--from T]` `[--to T]` | `duty_pct`, `duty_min_pct`, `duty_max_pct`, `period_ps`, `cycles` |
| `period` | SIG | `--level V` `[--from T]` `[--to T]` | `period_ps`, `freq_ghz`, `cycles` |
| `lock` | OSC REF | `--ratio N` `--level V` `--from T` `[--to T]` `[--osc-phase]` | `lock_error_ps`, `lock_rms_ps`, `lock_worst_ps`, `ref_period_ps`, `osc_cycles` |
| `counts` | OSC DIV | `--p COL0,...` `[--base 16]` `[--latency 0]` `--level V` `--from T` `[--to T]` `[--cycles 10]` | `count_errors`, `cycles_checked`, `count_min`, `count_max` |
| `step` | A B | `--level V` `--at T` `[--from T]` `[--to T]` | `step_ps`, `step_sign`, `phase_before_ps`, `phase_after_ps` |
| `delta` | SIG | `--from T0` `--to T1` `--span S` | `delta_v` |
| `tone` | SIG | `--freq F` `--from T0` `--to T1` | `tone_v` |
| `agreement` | PHASE REF | `--ratio N` `--level V` `--from T` `[--to T]` `--model FILE` `[--settled 64]` | `model_error_pct`, `worst_at_s`, `points`, `run_step_s`, `model_step_s` |
| `stress` | none, and FILE may be repeated | `--cells FILE,...` `--instance LINE`, repeated for each instance | `stress_v` |

Option values are plain numbers in seconds, volts and hertz (`200e-9`, not `200n`). `--osc-phase` takes no value. A window left out is the whole record. Figures are printed as `name = number`, one a line, in the units that the name gives, and the exit status is 0. `stress` then prints one more line, which holds no `=`, naming the device, the terminal pair, the time and the file of its figure (`stress_v set by xvco.xm1 (sg13_lv_nmos) from d to b at 3.1e-09 s in stress_b15_p2.data`).

## Definitions

| Figure | Definition |
|---|---|
| `duty_pct` | Mean over whole periods, rising crossing to rising crossing inside the window, of the share of the period spent above the level. At least two whole periods are needed. |
| `duty_min_pct`, `duty_max_pct` | Smallest and largest of those shares. |
| `period_ps`, `cycles` | Mean period between the first and last rising crossings in the window, and the number of whole periods. `period` needs one whole period. |
| `freq_ghz` | Inverse of `period_ps`. |
| `ref_period_ps` | Mean period Tref of REF's rising crossings in the window. |
| `lock_worst_ps` | OSC's rising crossings are compared with an ideal clock of period Tref / N, each with the nearest ideal edge. The ideal clock's phase is set so that the deviations average zero. This is the deviation of largest magnitude, positive when OSC is late. |
| OSC edges with `--osc-phase` | OSC is read as a phase in cycles, and its edges are the times at which it passes a whole number, interpolated linearly between samples. A phase that falls between two samples is an error. |
| `lock_error_ps`, `lock_rms_ps` | Magnitude of `lock_worst_ps`, and the RMS of the deviations. |
| `osc_cycles` | Rising crossings of OSC in the window, less one. |
| `count_errors` | Intervals between successive rising crossings of DIV, from the first at or after `--from`, whose count of OSC rising crossings differs from base + P. OSC crossings are counted over the half-open interval from the opening DIV crossing. P is read from the code columns (COL0 the LSB, a bit being 1 above the level) at the DIV crossing `--latency` intervals before the interval opens. Latency 0 reads it at the opening crossing and -1 at the closing crossing, which suits a divider that reads P late in the interval that P sets. Latencies below -1 are refused. |
| `cycles_checked` | Intervals checked. Fewer than `--cycles` is an error. |
| `count_min`, `count_max` | Smallest and largest count seen. |
| `phase_before_ps`, `phase_after_ps` | Mean of B's rising crossing minus the nearest rising crossing of A, over B's crossings before and after `--at`. |
| `step_ps`, `step_sign` | `phase_after_ps` minus `phase_before_ps`, and its sign (1 or -1). |
| `delta_v` | Mean of SIG over [T1 - S, T1] minus its mean over [T0, T0 + S], both by trapezoidal integration. |
| `tone_v` | Amplitude of SIG's component at F, by a single-bin Fourier sum with trapezoidal weights after the window is cut to the largest whole number of periods of F from T0. |
| trajectory of `agreement` | At each rising crossing k of REF in the window, the phase PHASE (in cycles) less its value at the first crossing and less N k cycles, times Tref / N. Time is counted from `--from`. A leading oscillator reads positive. |
| model file of `agreement` | Lines of two numbers, time from the loop's release and output phase error, both in seconds, as `lapel_model step` prints them. `#` starts a comment. |
| `run_step_s`, `model_step_s` | Each trajectory's first point less its mean over its last `--settled` points, the step that it settles from. A step under 1 fs, or steps of opposite sign, are an error. |
| `model_error_pct` | Each trajectory less that mean and divided by its own step, then the largest magnitude of their difference over REF's crossings inside the model's time span (the model interpolated linearly), in percent. Each run is thus read as its response to a unit step, because the two start from the modulator at different states and their steps differ by up to a few hundred ps. Fewer overlapping points than `--settled` is an error. |
| `worst_at_s`, `points` | Time of that difference, and the number of points compared. |
| `stress_v` | Largest magnitude of the voltage between any two terminals of any device of the instances, over every sample of every file. |

Note that `step` pairs edges by nearest time, so a phase that passes half a period of A changes sign. Phase steps of less than 1 fs count as no step and are an error, since wrdata's nine digits resolve no finer. Offset and slow drift in SIG are not removed before the `tone` sum, so a ramp of R volts across n periods adds R / (pi n) at F.

## Cells read by stress

`stress` reads the subcircuits of the cell files, for example `circuits/vco.sp`, and takes the devices of each instance named by `--instance` (`xvco vctrl band0 band1 band2 band3 ibias_vco outp outn vdd_vco 0 vco`, as written in the deck). Each device is an x-line whose model is `sg13_lv_nmos` or `sg13_lv_pmos`, with exactly four nets in the order d, g, s, b. Other kit devices (`rppd`, `cap_cmim` and every other subcircuit of the kit's ngspice models) are skipped, and so are lines that are not x-lines. Continuation lines (`+`), comment lines (`*`) and comments after `;` are allowed, and names are read in lower case as ngspice does.

| Net of a terminal | Column |
|---|---|
| A port of the subcircuit | `v(NET)`, where NET is the instance's net on that port |
| Any other net | `v(INSTANCE.NET)`, for example `v(xvco.tail)` |
| `0` or `gnd`, directly or through a port | none, zero volts |

## Errors

Every problem ends the run with exit status 2 and a single line on stderr, starting `lapel_measure:`, and no figure is printed. This covers a missing or empty file, a header alone, a missing or repeated column, a field that is not a finite number (`nan` and `inf` included), a row with the wrong number of fields, a last line with no line end (a truncated write), time that does not increase, a window outside the data, too few crossings or intervals for the measure, and an unknown command or option or a malformed value.

For `stress` it also covers a cell file that cannot be read, a continuation line with nothing before it, a nested or unclosed `.subckt`, a subcircuit defined twice, an instance of an unknown subcircuit or with the wrong number of nets, and instances that hold no device. Inside an instantiated subcircuit, an x-line of anything but a kit device is an error rather than a skip, because only one level is read, and so is a device with other than four nets.

## Tests

`make test-measure` runs `build/bin/measure_tests tests/cases`. The tests build waveforms with known answers in code, read the small files in `tests/cases/measure/`, and run `build/bin/lapel_measure` for the command line and its failures.
