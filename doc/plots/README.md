# Model plots

The lock transient and the phase noise are drawn from `lapel_model`, which is fed the parameter file that the model bench (`benches/model/run.sh`) writes from its block measurements at tt. The tuning curves are bench vco's own measurements. Each plot names its corner in the title or key. All three are made by

```
make plots PARAMS_TT=tt/params.txt VCO_TT=vco/tt VCO_SLOW=vco/slow VCO_FAST=vco/fast
```

which builds `lapel_model`, installs `gnuplot-nox` when `gnuplot` is missing and runs `doc/plots/plot.sh`. PARAMS_TT is the parameter file that bench model wrote at tt, and each VCO_ folder is the run folder of bench vco at that corner (`spec/vco/CORNER` under the signoff run's output), which holds its deck and log. The committed plots were drawn from the sign-off run of `.ci/run` on a clean clone at commit 67be4d4 (2026-12-21, schematic): the lock transient and phase noise from the model fed by that run's schematic block runs at tt, and the tuning curves from that run's bench vco at each corner.

## Tuning curves

`tuning_curves.png` shows the oscillator frequency against vctrl for the 16 bands at tt, slow and fast, as bench vco measured them on the transistors behind the loop filter: each band at 0.3 V, vdd/2 and vdd - 0.3 V of its corner, joined by straight lines. The shaded band is the output range from 3.12 to 3.28 GHz. The model bench measures every band at vdd/2 alone and fits only the bands that the loop locks in, so its parameter files no longer hold whole curves.

## Lock transient

`lock_transient.png` shows vctrl and the band against time from the release of reset at N = 25.6 and tt, from the model bench parameters at tt. It is the reset-to-lock run of the lock-time figure with the Verilated logic, made by `lapel_model transient PARAMS_TT --channel 25.6 --stop 30e-6`, and sampled once a reference period. The band search steps the band with vctrl held at vmid, then the loop is released and acquires, and the lock output rises. The release is marked at the first period in which vctrl leaves its held value, and the lock at the first period with lock high. The inset enlarges the acquisition.

## Phase noise

`phase_noise.png` shows the output phase noise L(f) of each source and their sum from 10 kHz to 50 MHz at tt, from the model bench parameters at tt. The channel is the one of the three default channels at which `lapel_model figures PARAMS_TT` reports the largest `jitter_ps`, and the curves come from `lapel_model noise PARAMS_TT --channel N`. These are the densities that `figures` integrates for `jitter_ps`, on the points at which it integrates them. The modulator curve is the mean of the locked run's Welch bins (3.8 kHz apart) around each point, so it is noisy. Below about 330 kHz a point's interval can hold no bin, and there the curve is interpolated between the nearest bins.

## Layout

`layout.png` shows the drawn timing core of the duty-cycle restorer in the kit's layer colours, as `layout/dcc_core.py` writes it to `build/layout/dcc_core.gds`. It is made by

```
make layout-plot
```

which draws the layout and renders it with KLayout's layout view (`doc/plots/layout.py`). The one-shot is the lowest row, the fine line above it and the matching line above that, three alike fine cells each in the same orientation, and the output flop sits to the right between the two lines, so that the set and reset wires from the line ends are of equal length. The trim uprights and the supply straps run up the left margin.
