# Oscillator phase-noise parameters

The phase-noise keys of the model parameter file (`vco_isf_rms`, `vco_isf_dc`, `vco_noise_a2_hz`, `vco_flicker_corner_hz` and `vco_qmax_c`) are measured by `benches/model/oscillator_noise.sh`. It is called as `bash benches/model/oscillator_noise.sh RUN_FOLDER BAND VCTRL` with `SIGNOFF_HEADER`, `SIGNOFF_NETLIST` and `SIGNOFF_CORNER` set, prints the five keys on stdout and writes its runs and `oscillator_noise.log` in the run folder. ngspice has no periodic noise analysis, so every figure is an estimate built from a transient and from `.noise` at frozen bias points, in the manner of Hajimiri and Lee ("A General Theory of Phase Noise in Electrical Oscillators").

## Runs

Every run uses the oscillator as in `benches/vco.sp`: behind the loop filter with the pump's node held at VCTRL, biased from bias_gen, with vco_buf driving div23_cml and div2_tspc, and started from a 10 mV imbalance about the operating common mode.

| Run | Deck | What it gives |
|---|---|---|
| free | `oscillator_noise_kick.sp`, 16 ns | period, peak amplitude at outp, the tank and coupled-node voltages at 16 points of the last cycle |
| push | `oscillator_noise_kick.sp`, 16 ns, 100 µA into outp | quasi-static `vco_isf_dc`, kept where it is larger than the kicks' |
| kick | `oscillator_noise_kick.sp`, about 118 ns | the impulse sensitivity function (ISF) of outp |
| noise | `oscillator_noise_bias.sp` | noise current densities into outp and outn at the 16 points |

## Impulse sensitivity

After the 16 ns settling time, 24 charge kicks of 2% of the node's peak charge are injected into outp, 12 cycles apart. Each kick is placed a golden-ratio fraction of a cycle later in phase than the previous one, so the phases spread over the cycle although the frequency is still drifting (about 8 MHz downward over the run at tt). Each phase step is read from the rising zero crossings of outp - outn. A quadratic in the cycle count (for the drift) and a step at the kick are fitted to the six cycles before the kick and to the cycles from the fifth after it up to the next kick. The first four cycles are left out while the amplitude settles. The ISF is then Γ = Δφ · qmax / Δq with Δφ in radians, and its rms and mean come from the trapezoid rule over the phase-sorted samples. The run fails if the phases leave a gap over 1/8 of a cycle.

The kicks are 10 ps triangles in a behavioural current source, with their corners on the 5 ps time grid of the free run, which the kick run repeats up to the first kick. The step then stays at 5 ps through the whole run. A pwl source was tried first. Each of its breakpoints restarts the time step small and moves the grid, and a run with the same breakpoints and zero current showed false phase steps of 10 fs rms and up to 23 fs, or 0.005 in `vco_isf_dc`. With the grid kept, the crossings' numerical spread is about 3 fs, against phase steps of up to 0.8 ps.

Each of the first three full kicks is followed by a kick of half the charge aimed at the same phase. The full kick's ISF is moved to the half kick's measured phase along the local slope of the ISF, and the script fails unless the pair that needs the least of that correction gives 0.5 ± 0.05 of the full kick's phase step. In a hand run at tt with pwl kicks, every kick halved and the zero-current run's false steps taken off, the ratio was 0.50 ± 0.01 at all 27 phases.

`vco_qmax_c` is the node capacitance times the peak single-ended amplitude at outp, (max - min)/2 over the free run's last three cycles. The node capacitance is the half-circuit value 2/(ω0² Ldiff), where ω0 is the free run's frequency and Ldiff is the sum of the inductors in the vco cell (1.5 nH). The choice of capacitance cancels in the phase noise, because Γ scales with qmax.

## Device noise

At 16 points over the free run's last cycle the deck holds outp and outn at their instantaneous voltages with DC sources, each in series with a 0 V source read by a 1 Ω CCVS, so that `.noise v(sense_p)` gives the current noise into outp in A/√Hz. Nodes that reach the tank through capacitors (vctrl, the varactor wells wp and wn, the bank switch ends, and vco_buf's coupled gates) are set to their instantaneous voltages through 1 MH inductors. These are shorts for the operating point and open above 1 kHz. The coil's own nodes are left free. Each point is run for outp, for outn and for their difference, from 1 kHz to 100 MHz and at the oscillation frequency, with the default solver.

White noise is read at the oscillation frequency. At 10 MHz the held tank nodes short the coil's series resistors, so the two halves put 4kT/(2 Rs) into outp, about 50 times their parallel equivalent on one node. At tt the ISF-weighted density of outp alone is 7.5e-21 A²/Hz at 10 MHz against 9.7e-22 A²/Hz at the oscillation frequency.

The tail current enters both tank nodes through the centre tap, so its noise is correlated between them. The cross density C of the two node currents is taken from the three spectra, and the white density is chosen so that the model's two uncorrelated nodes give the same phase noise:

2 Γrms² · `vco_noise_a2_hz` = mean over the cycle of (Γp² Spp + Γn² Snn + 2 Γp Γn C)

Here Γp is the measured ISF at the point's phase and Γn the same ISF half a cycle later (outn's, by symmetry). Without the cross term this is the cyclostationary weighting of the paper for outp alone. The 1/f part of each spectrum is its excess over its own 10 MHz level, averaged as a coefficient (A²) from 1 kHz to 100 kHz. The flicker coefficient is the cycle's plain mean of (App + Ann)/2 + Apn, since the model applies `vco_isf_dc` to it, and `vco_flicker_corner_hz` is that coefficient over `vco_noise_a2_hz`.

## Figures

Bands were chosen nearest 3.2 GHz with VCTRL at vdd/2. Each row was made with a corner header and the schematic netlist from `signoff sim signoff/lapel.toml pump` (that bench's netlist, with div23_cml and div2_tspc appended). CPU is for the whole script, with the three corners running at once on one machine.

| Corner | Band, VCTRL | Frequency | vco_isf_rms | vco_isf_dc of the kicks | vco_noise_a2_hz | vco_flicker_corner_hz | vco_qmax_c | CPU | Run |
|---|---|---|---|---|---|---|---|---|---|
| tt | 7, 0.6 V | 3.2125 GHz | 0.396 | 0.0082 | 5.85e-22 | 5.84e8 | 1.728e-12 | 210 s | benches/model/oscillator_noise.sh by hand at tt, commit 782b8b5 |
| slow | 5, 0.57 V | 3.2003 GHz | 0.377 | -0.0310 | 6.11e-22 | 4.38e8 | 1.561e-12 | 196 s | benches/model/oscillator_noise.sh by hand at slow, commit 782b8b5 |
| fast | 10, 0.63 V | 3.2046 GHz | 0.420 | 0.0108 | 5.51e-22 | 7.58e8 | 1.853e-12 | 215 s | benches/model/oscillator_noise.sh by hand at fast, commit 782b8b5 |

Through the model's formula these give, at 1 MHz offset, -121.1, -120.5 and -121.4 dBc/Hz (tt, slow, fast) from white noise alone, and -120.1, -114.5 and -119.7 dBc/Hz with the 1/f³ part, whose corners fall at 0.25, 3.0 and 0.5 MHz.

As a check, the coil's noise alone (4kT/Rp on each node, with Rp about 305 Ω differential for Q 10) through the measured ISF gives -128.4 dBc/Hz at tt. Leeson's formula with the same tank, Q 10 and the measured 1.78 mW of tank signal power (1.04 V differential amplitude) gives -129.2 dBc/Hz for a noise factor of 1 and -126.2 dBc/Hz for 2. The two agree within 1 dB, which checks the ISF and qmax together. The devices raise the white density to 5.4 times the coil's at tt (4.2 at slow, 6.5 at fast), so the white estimate sits 5 dB above Leeson's with a noise factor of 2. Most of the excess is the pair's channel noise during the half cycle in which a device holds its drain near ground (outp stays under 0.1 V for about a third of the cycle). With the oscillator's supply power (8.1 mW at tt) the figure of merit is 181 to 182 dBc/Hz at tt and 176 to 183 dBc/Hz over the corners.

## Limits of the estimate

- `.noise` at frozen bias points treats each device's noise as white and cyclostationary, modulated by the bias at that instant. Noise near the second harmonic, induced gate noise and the varactors' AM-to-PM conversion are left out. The tail's noise near twice the oscillation frequency is taken to be shunted by the 2 pF capacitor at the centre tap.
- `vco_isf_dc` is a small difference of large lobes (the ISF runs from about +0.5 to -0.8), and it sets the 1/f³ region alone. A steady 100 µA into outp (`run push` in the log) gives a quasi-static value of 0.031, -0.011 and 0.029 at tt, slow and fast, against 0.008, -0.031 and 0.011 from the kicks. The 12-cycle kick window misses the states that settle more slowly (the varactor wells, vctrl through R3 and the bias filters, over 8 to 100 ns). The same after-effects probably explain why a half kick 12 cycles after a full one reads 0.475 to 0.48 of it. With the pushing values the 1/f³ corners become 3.6, 0.35 and 3.5 MHz, and tt reads -114.4 dBc/Hz at 1 MHz. The corner is uncertain by a factor of about 10, so the script prints whichever of the two values is larger in magnitude (the pushing value at tt and fast, the kicks' at slow in these runs), which does not understate the 1/f³ region. The table above gives the kicks' values, from runs made before that choice was added.
- The 1/f noise at the tank is almost all from the tail's bias chain (xm3, xm5, xm6 and bias_gen), and it reaches both nodes alike. Its conversion to phase noise through `vco_isf_dc` stands for the frequency pushing by the tail current, and it is no more accurate than that number.
- The bias points come from the free run at 16 ns, while the frequency is still falling (about 8 MHz more by 118 ns at tt, with vctrl's mean 15 mV lower). The ISF samples are spread over that drift.
