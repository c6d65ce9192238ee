# Loop model

`lapel_model` is an event-driven simulator of the loop around the Verilated logic (`lapel_top`), together with the linear loop and the noise budget that use the same measured values. Every value comes from one parameter file, which the model bench writes from the block benches at one corner. The library has these parts:

| File | Contents |
|---|---|
| `parameters` | Reader of the parameter file, and the pump current at a given vcp |
| `oscillator` | Per-band fit of frequency against vctrl |
| `loop` | Open and closed loop, transfer functions of the noise sources |
| `filter` | Exact solution of the filter between events |
| `simulator` | Reference, detector, pump, filter, oscillator and divider as events, and the logic interface |
| `verilated_logic` | `lapel_top` as Verilated, behind that interface |
| `spectrum` | Welch density, single-tone amplitude, integration on a log grid |
| `figures` | Lock runs, locked runs, step response and every figure |
| `main.cpp` | Command line only |

## Parameter file

The file holds one `key value` pair a line, and `#` starts a comment. Values are plain numbers in the SI unit that the key's suffix names (`80e-12`, not `80p`), except `corner`, which is `tt`, `slow` or `fast`. Keys that the model does not read are ignored.

| Keys | Meaning |
|---|---|
| `corner`, `vdd_v`, `temp_c`, `reference_hz` | Corner, supply, temperature and reference frequency |
| `vco_vlo_v`, `vco_vmid_v`, `vco_vhi_v` | Ends and middle of the control window |
| `vco_b<k>_mid_hz` | For k = 0 to 15, the frequency at vmid |
| `vco_b<k>_lo_hz`, `vco_b<k>_hi_hz`, `vco_b<k>_gain_hz_v` | The frequency at vlo and vhi and the slope at vmid, for the bands measured across the window |
| `pump_up_a`, `pump_down_a`, `pump_up_lo_a`, `pump_down_lo_a`, `pump_up_hi_a`, `pump_down_hi_a` | Up and down magnitudes at vcp of vmid, vlo and vhi |
| `pump_bleed_a` | Current into vcp at all times, positive when it charges vcp |
| `pfd_reset_s` | Time from the later detector edge to the reset of up and down |
| `filter_r1_ohm`, `filter_c1_f`, `filter_c2_f`, `filter_r3_ohm`, `filter_c3_f` | Filter, with C2 including the pump output and C3 the whole load at vctrl |
| `divider_delay_s`, `reference_delay_s` | Oscillator edge to div_out, and ref_in to the detector |
| `noise_pump_on_a2_hz`, `noise_pump_on_10k_a2_hz`, `noise_pump_off_a2_hz`, `noise_pump_off_10k_a2_hz` | Pump output noise at 1 MHz and 10 kHz, with the pump on and off |
| `noise_reference_s2_hz` | White timing noise of the reference edge at the detector |
| `vco_isf_rms`, `vco_isf_dc`, `vco_noise_a2_hz`, `vco_flicker_corner_hz`, `vco_qmax_c` | Oscillator impulse sensitivity, tank node noise, its 1/f corner and the node charge swing |
| `power_<block>_w` | Supply power of one block, any number of keys |

A band is measured across the window when any of its three window keys is present, and then all three are required. A band without them is held at vmid alone: the band search, which holds vctrl at exactly vmid, can run in it, and any other use of it is an error that names the band. Every other key but `power_<block>_w` is required by `figures`, which also needs at least one of those. `fit`, `step` and `bands` read no noise, so they need only the keys above the noise keys in this table, and a noise key that is present must still be a number. A missing key, a line that is not exactly two words, a key given twice, a value that is not a number or is not finite (`nan`, `inf`), a negative capacitance, resistance, current magnitude, delay or noise density, and a window whose voltages do not rise are errors. The message names the file and the key, and the line where there is one.

The pump's up and down currents are linear in vcp between the three points and continue along the end segments beyond them, clamped at zero.

## Oscillator fit

Each band measured across the window is a cubic in x = vctrl - vmid through f(vlo), f(vmid) and f(vhi), with the measured slope k1 at vmid. Outside the window it continues along straight lines with the cubic's end slopes. This is the fit of `benches/loop/run.sh`, and its checks are the same. A band must rise through its three points with a positive slope at vmid, and the cubic's slope must stay positive at 101 points across the window. The lock voltage at a target is found by 60 bisection steps inside the window and on the end lines outside it.

## Commands

```
lapel_model figures PARAMS [--channel N]...
lapel_model fit PARAMS --band K --vctrl V
lapel_model fit PARAMS --target HZ
lapel_model step PARAMS --channel N --band K --vctrl V --phase-error S --stop T
lapel_model transient PARAMS --channel N [--stop T]
lapel_model noise PARAMS --channel N
lapel_model bands PARAMS [--channel N]...
lapel_model bands PARAMS --target HZ...
```

| Command | Output |
|---|---|
| `figures` | Figure lines `name = value` and detail lines without `=`. The channels default to 24.96, 25.6 and 26.24. |
| `fit --band --vctrl` | `frequency_hz = ...` and `gain_hz_v = ...` |
| `fit --target` | Lines `band`, `vlock_v`, `gain_hz_v`, `f0`, `k1`, `k2`, `k3`, `vm`, `vlo`, `vhi`, `flo`, `slo`, `fhi`, `shi`, each as `name value` like the loop bench's `fit.txt`. The band is the one nearest the target at vmid, and a target outside that band's window is an error. |
| `step` | One line `t_s error_s` for each reference edge from the step on |
| `transient` | A header `t_s vctrl_v band lock`, then one line a reference period from the release of reset to T (40 µs unless given). It is the reset-to-lock run of `lock_time_us`, continued past lock. Above 4000 periods every k-th line is printed, and every change of band or lock. |
| `bands` | One line `bands` followed by band numbers in rising order. With channels (24.96, 25.6 and 26.24 unless given), these are the bands that `figures` locks in: the band that the search chooses at each lock-time channel, and the band nearest each fractional-spur channel at vmid. With `--target`, they are the bands nearest each target at vmid. The file may hold any band at vmid alone, because each search run ends as the loop is released, with the pump held until then. |
| `noise` | A header `offset_hz modulator pump resistors reference oscillator total`, then L(f) in dBc/Hz at the points over which `jitter_ps` is integrated. The modulator column is the mean of the Welch bins around each point. |

A channel N is rounded to the nearest 1/2^20 and written to the registers as integer and fraction.

## Simulator

Reference edges reach the detector and the logic's `ref_clk` at k/reference_hz plus `reference_delay_s`, with a 50% duty. The oscillator's phase integrates the fit's frequency at the present vctrl in the band that the logic drives, by five-point Gauss-Legendre quadrature on steps of at most 1 ns (100 ps while up or down is high). The divider ends a count when the phase has advanced by 16 + p cycles, found by Newton's method to 1e-9 cycles. `div_clk` rises `divider_delay_s` later and falls 2 ns after that. The count that starts at an internal edge uses the p that the logic drives after the `div_clk` edge that it causes, which matches a divider that reads p late in its interval.

The detector raises up on a reference edge and down on a `div_clk` edge. Both fall `pfd_reset_s` after the later of the two, and edges during that time are lost. The pump drives up minus down plus the bleed into vcp, each evaluated at vcp at the start of a step and held over it. With `pump_en` low no current flows, the bleed included. With `pump_hold` high, vcp, vz and vctrl are held at exactly vmid.

The filter has three states, vcp on C2, vz on C1 behind R1 and vctrl on C3 behind R3. Between steps it is solved exactly in its normal modes, one of which is the charge-conserving mode at zero rate.

The logic is driven as follows. `rst_n` is released 2.25 reference periods after the start, register writes are set up at the falling reference edge and taken on the next rising one (the first 4 cycles after the release of reset are left out, because the reset synchronisers and the register block are still in reset), and every dcc input is tied low. The Verilated model is one single-threaded instance a run.

### Locked start

The `step` command and the locked runs force the band through the BAND register (override enable set). The oscillator runs in that band from the start, although the logic drives its reset and search bands until the write lands, so that no other band is run away from vmid. Their filter starts with vcp, vz and vctrl at the given voltage and is held there, with no pump current, until the logic has released the loop (`pump_en` high, `pump_hold` low) and four `div_clk` edges have passed, so that the modulator is running. At that fourth edge the reference is moved so that its next edge leads the next divider edge by the locked lead plus the step S. The detector is cleared and the pump released. The locked lead comes from the charge balance of one reference period at that vcp. With the reference first it is lead = (Idown·treset - Ibleed·Tref) / Iup - treset, and otherwise the matching expression with down first. A positive S means the reference is advanced.

`step` prints the time from that first moved reference edge, and the output phase error at each reference edge in seconds. The error is the phase lead of the oscillator over an ideal clock at N times the reference, positive when the oscillator is early, with the ideal clock's phase set so that the error averages zero over the last 64 edges. This is the trajectory that `lapel_measure agreement` reads. A reference advanced by S therefore starts near -S and settles to zero. With a fractional channel the first error differs from -S by the modulator's phase at that edge, a fraction of an oscillator cycle.

## Figures

| Figure | Definition |
|---|---|
| `bandwidth_mhz` | At each channel, the band is the one that the logic's band search chooses in a reset-to-lock run. The lock voltage is where that band's fit meets N·reference_hz, and the linear loop is built from it (below). The -3 dB frequency of the closed loop L/(1 + L), found on a log grid from 100 Hz and refined by bisection, is taken at each channel. The figure is the channel's value farthest from 2.0 MHz. |
| `phase_margin_deg` | 180° plus the phase of L at its first unity crossing, least over the channels. |
| `lock_time_us` | Time from the release of `rst_n` to the first rise of the logic's `lock`, with the band search, largest over the channels and one channel midway between the two bands (at vmid) nearest the channels' middle. A run is stopped at 40 µs. A run without lock prints a detail line starting `lock_time_us no lock` and the figure as 40. |
| `jitter_ps` | Estimate, integrated from 10 kHz to 50 MHz, at the channel of the three with the largest total. The sources are listed below, and each share is printed. |
| `frac_spur_dbc` | Locked runs at N = 25 plus 0.5, 1, 2 and 3 MHz over the reference (band nearest the target at vmid, settled for 8 µs, recorded for 40 µs). The output phase error at each reference edge gives the tone amplitude β (rad peak) at the offset and its second and third harmonics by a Hann-weighted single-bin sum, and the spur is 20·log10(β/2). The figure is the largest. |
| `power_mw` | Sum of every `power_<block>_w`, each printed in mW. |

The linear loop is L(s) = Icp·Z(s)·H3(s)·Kvco / (N·s)·exp(-s·(divider_delay_s + Tref/2)), with phase in cycles. Icp is the mean of the up and down currents at the lock voltage, Z is the impedance at vcp of C2, R1 + 1/(sC1) and R3 + 1/(sC3) in parallel, H3 = 1/(1 + sR3C3), and Kvco is the fit's slope in Hz/V at the lock voltage. The half period stands for the sampling detector.

| Jitter source | Density at the output |
|---|---|
| Modulator | Welch density (Hann windows of 2^15 reference edges, half overlap) of the output phase error from a locked run of 600 µs after 10 µs of settling, with `lapel_mash111` as Verilated and the measured up and down currents. It holds the quantisation noise and its folding through the pump mismatch. Its bins in the band are summed. |
| Pump | Noise current at vcp through Z·H3, Kvco/s and 1/(1 + L). Its density is the on density for the share of the time that up or down is high in the locked run, and the off density for the rest. Each density is white plus 1/f through its values at 10 kHz and 1 MHz. |
| Filter resistors | 4kTR of R1 and of R3 at `temp_c`, each through its own transfer to vctrl, then Kvco/s and 1/(1 + L) |
| Reference | `noise_reference_s2_hz` through the closed loop L/(1 + L) |
| Oscillator | L(Δf) = 10·log10(2·Γrms²·in² / (2·qmax²·(2πΔf)²)) for two tank nodes, multiplied by 1 + fc·(Γdc/Γrms)²/Δf for the 1/f³ region, as S_φ = 2·L through 1/(1 + L) (Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators", section on the ISF) |

The four analytic densities are integrated by the trapezoidal rule in log frequency at 200 points a decade.

## Approximations

- The pump current is held over each step of at most 100 ps, rather than following vcp within it.
- The detector has no dead zone and no timing noise of its own. Its noise is in `noise_reference_s2_hz`.
- The pump noise is cyclostationary in the circuit, and it is taken here as stationary with a density weighted by the on-time share.
- The oscillator has no phase noise in the time-domain runs, so the modulator share holds the deterministic loop alone. The analytic shares add to it as if the sources were uncorrelated.
- Frequencies at the ends of a band's window continue on straight lines, which the oscillator may not follow far beyond the window.

## Errors

Every problem ends the run with exit status 2 and a single line on stderr, starting `lapel_model:`. This covers the parameter file's errors above, an unknown command or option, a malformed value, a band outside 0 to 15 or a band whose fit falls, a target that the nearest band does not reach, a step that puts the first reference edge before the release, a divider delay longer than a count, a logic that does not enable the pump within 10 µs of reset, a logic that holds a channel other than the one written, and a locked run in which the logic returns to the band search or reports no lock at the end. `figures` prints its lines as it goes, so a failed `figures` run can leave figure lines before the error.
