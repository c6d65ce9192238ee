# Ten-cycle runs from the settled state

## What failed

The three ten-cycle transistor runs of bench loop started from the DC operating point with vcp and vctrl preset, and the pump was released 1 ns after the first div_out edge. At tt the reference buffer's output period was 8.032 ns in the first cycle of run hold and 8.004 ns in the tenth, because its self-bias settles over about 50 ns from the operating point. The pump comes up over 40 to 60 ns after a release at slow (`loop-model-agreement.md`). Run hold moved vctrl by -34.8 mV at tt, against responses of +92.3 and -85.9 mV to the early and late reference (bench loop at tt through `signoff sim`, commit 4bb011e, 884 s of CPU with the model bench's runs).

## Fix

The transistor runs now go on from the settling run. `settle.sp` saves every node of ref_buf, bias_gen, pfd, pump and loop_filter that holds state, and the nets between them, and prints them at three times near its end. Each transistor run takes one set as initial conditions, with its reference source started at the same phase (a negative delay) and the pump on from the start. Nodes between resistors alone are left out, because an `.ic` on such a node stops KLU, and they hold no state.

The detector must not see a reference edge without a div_out edge, so the transistor loop's first div_out edge has to come within one reference period of the start. `loop_modulator` holds p at 0 until that edge, so that the first interval counts 16 cycles, and the tank starts from a 30 mV imbalance. The first edge then comes 5.2 ns after the start at tt and 6.0 ns at slow. Run start, with the reference held low and the pump off, gives its time.

A first version placed the first reference edge at the settled mean lead ahead of that div_out edge, with the modulator from reset. Its reference period was within 0.09 ps of 8 ns from the first cycle, but run hold still moved vctrl by -9.1 mV at tt. The detector lead over the ten cycles ran from 612 to 1082 ps (825 ps on average) against 937 ps settled, because the code sequence from reset did not match the charge that the settled state carried from its own sequence. Taking the modulator's state over from the settling run alone gave -9.4 mV, since the mean lead is not the phase lead of the next pair in that sequence.

The runs now go on from one of the settling run's last whole edge pairs. The state is taken where the reference stood the transistor loop's first div_out edge, less that pair's lead, before the pair's reference edge (1 ns later or earlier for runs advance and retard). The latest pair is used at which the detector has reset at least 0.4 ns before each of the three states. `loop_modulator_state` clocks the modulator as many times as div_out rose in the settling run before the state, and `loop_modulator` loads those registers when reset ends. At tt the codes of run hold then follow the settling run's sequence (27, 25, 25, 25, 25, 27, 24, 26, 25, 25 after the 373rd clock), and its first lead is that pair's 649 ps.

## Oscillator

With ref_buf, bias_gen, pfd, pump and filter carried over, run hold still moved vctrl by +9.4 mV at tt and +13.9 mV at slow (commit d155be6). Its intervals show why. At tt the oscillator's period grew from 315.8 to 316.4 ps over the first 40 ns and then held, about 9 MHz under the 3.1691 GHz that the stand-in gives at the same vctrl, so the div_out edges fell about 180 ps behind the settled sequence over the ten cycles and the pump raised vctrl. The transistor loop locks where its own oscillator meets the target, not where the stand-in's fit does.

Run start now runs 45 ns with the reference held low and the pump off, and reads the oscillator from 30 to 45 ns against the fit at the preset vctrl (`fit_error_mhz`). With the model bench of commit c158d08, whose fit comes from the settled read of the oscillator, the oscillator read 2.6 to 2.7 MHz above its fit at every corner, where the earlier fit had put it about 9 MHz under.

Commit 0bf2c4f also moved the filter nodes, vcp and the pump's vd and vr by that error over the fitted gain (-15.5 to -16.0 mV) in every ten-cycle run. That preset correction was taken out again, because it starts the runs from a state that no simulated loop reached, which is the fault that the review of the first landing found in the earliest ten-cycle runs. The runs start from the settling run's state as it was.

## Results

Bench loop through `signoff sim signoff/lapel.toml loop --corner CORNER`, schematic. The CPU is user plus system time of each ngspice run, with two or three corners running at a time beside other work on the host. The last three columns are the committed bench, with no preset correction.

| Figure | tt, 0bf2c4f | slow, 0bf2c4f | fast, 0bf2c4f | tt | slow | fast |
|---|---|---|---|---|---|---|
| drift_mv | -2.1 | +5.5 | -13.4 | -5.9 | +3.7 | -18.0 |
| response_advance_mv | +92.1 | +78.8 | +103.8 | +92.5 | +78.5 | +104.0 |
| response_retard_mv | -87.2 | -76.6 | -97.3 | -87.3 | -77.0 | -96.8 |
| correction_sign | 1 | 1 | 1 | 1 | 1 | 1 |
| count_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| ref_period_error_ps | 0.04 | 0.39 | 0.08 | 0.08 | 0.39 | 0.11 |
| fit_error_mhz | +2.70 | +2.62 | +2.65 | +2.70 | +2.62 | +2.65 |
| cpu_s, whole bench | | | | 752 | 698 | 770 |

The first div_out edge of run start came 5.14, 5.97 and 5.02 ns after the start at tt, slow and fast, and the runs go on from pairs with leads of 649, 624 and 671 ps.

At slow the early run's state is taken on the reference source's falling edge, and that run's periods read 0.39 ps short in the first cycle and 0.22 ps short in the tenth. The settling run's 50 ps step probably leaves the buffer's coupling node slightly off there.

## What remains

At fast run hold moves vctrl by -18.0 mV (-13.4 mV with the preset correction), over the 10 mV aimed at. The oscillator starts from its operating point in the ten-cycle runs, and at -40 °C its period still rises from 315.17 to 315.76 ps over the run (means over 15 ns windows), against 315.55 ps for the target. Its mean over the ten cycles is about right, but the early cycles run fast and the later ones slow, and vctrl falls from the fifth cycle on. A hand run that also started the oscillator's bias, varactor and band-switch nodes from their means over 90 to 100 ns of run start, and read the frequency from 70 to 100 ns, did not help: the period still rose from 315.19 to 315.55 ps and vctrl moved by -27 mV. The oscillator's slow state is therefore not in those nodes alone, and a ten-cycle run that starts the oscillator settled needs more work.

## Runs

Bench loop through `signoff sim signoff/lapel.toml loop --corner CORNER` on commits d155be6 (tt and slow), 0bf2c4f (every corner) and the commit that took the preset correction out (every corner), schematic. The versions before d155be6, and the oscillator-state trial at fast, were hand runs of `benches/loop/run.sh` on the block runs of a bench run at the same corner, and are not in the repository.
