# CPU of the oscillator, pump and divider benches

Benches `div` and `pump` used to simulate, in most of their runs, circuit that no figure of that run reads. Each run now holds only what it reads. Every run that was kept has the same step, method, tolerances, measurement windows and start-up as before, and every figure keeps its name and meaning. Bench `vco` is unchanged, because each of its runs is read over its whole length.

## Divider bench

The divider bench described here was changed again at commit 9bc6d34: each run now starts from zero with a 0.5 ns supply ramp, counts over output cycles 3 to 11, and runs 57, 101 and 79 ns (doc/notes/div-bench-operating-point.md). The table below is the bench as it stood before that change.

The three dividers (ratio 16, ratio 31, and the one that alternates 21 and 26) share only ideal sources (`vclkp`, `vclkn`, `vddaux`). They used to run together for 92 ns, although only ratio 31 reads that far. `.param ratio` now selects one divider through `.if`, and `alterparam` with `reset` runs the three in turn, each stopped about 4 ns after the last edge that its measures read at the slow corner.

| Run | Circuit | Stop | Last edge read, slow corner |
|---|---|---|---|
| ratio 16 | `x16` and its loads | 52 ns | 11th rising edge of div16, 47.7 ns |
| ratio 31 | `x31` and its loads | 92 ns | 11th rising edge of div31, 87.7 ns |
| ratio 21 | `xalt`, the toggle flop and its kit cells | 72 ns | 11th rising edge of divalt, 67.4 ns |

Each run keeps `tran 5p ... 0 5p` and starts from its own operating point at t = 0. The step stays at its 5 ps maximum throughout, with 18408 accepted points in 92 ns and none rejected both for the three together and for ratio 31 alone, so each divider sees the same time points as before. `div_high_ns` reads ratio 16's high time from that run's plot. The echo lines now come out grouped by divider.

The analog figures move in their last printed digit. In the joint run the Newton iteration at each time point went on until all three dividers had converged, so each divider's solution now differs from before by an amount within the Newton tolerance. At tt the edges read by `meas` moved by at most 10 fs (one unit in the 7th digit), `clk_to_div_out_ps` from 579.59 to 579.58, `idd_ma` from 1.52152 to 1.52153, and the low level of `ptog` read as `pset` by under 1 nV. The counts, which `divider_ratio_16` and `divider_ratio_31` judge, are unchanged.

With `tests/faults/mmd_modin_tied_low.patch` applied, the bench still prints `count_err_31 = 9`, and the modulus-loop measures still find nothing, so `divider_ratio_31` still fails.

## Pump bench

The dc sweeps read their own copy of bias_gen and pump, with the kit inverters and the r1 chain (`xbs`, `xps` and the others up to `xr1k`), and the input node of the reference buffer. The copy meets the locked loop only at `vdd`, `en` and `hold`. Yet the sweeps solved the locked loop and the oscillator as well, with gmin stepping at about 2000 iterations a sweep, and the four transient runs carried the copy. `.param dc_sweeps` now holds the copy while it is 1 and the locked loop and oscillator while it is 0, and the reset before the first locked run sets it to 0. The reference path (`vref`, `rref`, `xrb`) is held in both.

The sweeps pass their results on as 6-digit strings (`set ... = $&...`), so the dc figures, `atrip` and the first phase guess are unchanged. In the transient runs only `a1_uv` moved, in its 11th digit (6.8528380503e+03 to 6.8528380515e+03 at tt), which is round-off from the smaller matrix. `ref_spur_dbc` is unchanged in all ten printed digits.

The oscillator stays in the locked runs. Its input diode loads `ivt` of the locked bias_gen, whose `pb` also sets the pump current.

## Oscillator bench

Each of the 80 transient runs gives a frequency, a mean vctrl and a start-up time, and all of its 5.5 ns goes into the stress files (at tt `stress_v` was set at 5.24 ns in band 0, after that band's frequency window). Every run is held at its 5 ps maximum step (1117 points), and the loop gain runs and stress files together cost about 3 s. So no run can be dropped or shortened without moving a figure.

## CPU at tt

Runs were made by `signoff sim` at tt, each new deck at the same time as the old one on the shared machine, so the load on both was alike.

| Bench | Before | After |
|---|---|---|
| vco | about 650 s (CI) | unchanged |
| pump | 323 s | 195 s |
| div | 447 s | 283 s |
| div with the fault applied | as div | 285 s |
