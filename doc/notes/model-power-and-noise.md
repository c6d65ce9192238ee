# Block power, and pump and reference noise, for the loop model

The loop model takes the supply power of every block, the pump's output current noise and the reference edge's timing noise from two scripts, `benches/model/power.sh` and `benches/model/noise.sh`. Each is called as `bash SCRIPT RUN_FOLDER BAND VCTRL` with `SIGNOFF_HEADER`, `SIGNOFF_NETLIST` and `SIGNOFF_CORNER` set. It builds its decks from the templates `benches/model/power*.sp` and `benches/model/noise*.sp`, with the netlist and then the corner's header appended, so that the header's supply wins. Only `key value` lines go to stdout. Logs and run folders stay in RUN_FOLDER (`power.log`, `noise.log`). A failed run, a missing cell, a figure outside its sanity range or a meas that finds nothing ends the script with a message on stderr and a non-zero status.

## Power

Each block has its own supply source in its run, and its power is that supply times its mean current over a whole number of cycles. The neighbours of a block are on a separate supply. Blocks that share one run are measured in the same window.

| Run | Deck | Blocks measured | Neighbours and loads | Window |
|---|---|---|---|---|
| lock | power_lock.sp | bias_gen, ref_buf, pfd, pump | 125 MHz reference of 1 V from 50 ohm into ref_buf. div_out from a kit buffer, shifted after a first run so that both edges reach the detector together, which gives up and dn pulses of the reset width. Pump into the loop filter from vdd/2. bias_gen loaded by the pump and by diodes of the oscillator and CML divider input sizes | two reference cycles from the third ref edge |
| oscillator | power_oscillator.sp | vco, vco_buf | bias from bias_gen, vcp held at VCTRL behind the loop filter, band bits at BAND through 1 kohm. Buffer loaded by the whole mmd at ratio 25 with its div_out loads, and by the lane and word stages with their loads. The tank starts from a 10 fC kick | four tank cycles from 4 ns |
| dividers | power_dividers.sp | mmd (div23_cml and three div23), and the two div2_tspc stages, on two supplies whose powers are summed | mmd at ratio 25 from the CML pair of benches/div.sp at 3.2 GHz (0.85 V common mode, 250 mV a side, 50 ohm), bias from bias_gen, div_out into sg13g2_inv_2, sg13g2_buf_1 and 10 fF. Lane and word stages from a 3.2 GHz rail-to-rail clock with 50 ps edges behind 50 ohm, 50 fF on each lane output and 100 fF on each word output | mmd over its first whole div_out cycle (25 input cycles), lane and word over six word cycles |
| duty_detect, duty_generate | power_duty.sp | dcc_restorer | 800 MHz word clock at 50 % from 50 ohm and 20 fF as in benches/duty/duty.sp, output into sg13g2_buf_4, detector outputs into sg13g2_inv_1 on a separate supply, both supplies ramped over 0.5 ns | four word cycles from 5.5 ns to 10.5 ns, which are two REF cycles while detecting |

The restorer's controls are static. The detection run holds the trim state (det high, every coarse group on, REF through tap 0, trim 0). The generation run holds the setting for code 8 at P = 55 and trim 0 (D = 28 fine steps, so tap 7 with groups 0 and 1 on and no fine load) with the output enabled. The larger of the two is printed, and generation was the larger at every corner. The same setting is used at slow and fast, where the sequencer would pick a different tap, so the output duty there is not the coded one, but the same lines and flops toggle once a word cycle. The two runs cost about 90 s of CPU together.

The oscillator and dividers decks set `gminsteps=0`. In the oscillator deck, gmin stepping failed twice on the floating TSPC nodes before source stepping found the operating point, about 12 s in all, while source stepping alone takes under 3 s. The dividers deck holds the same cells.

### Logic estimate

power_logic_w is an estimate and not a simulation. `rtl/*.sv` is synthesised by Yosys with top lapel_top (`synth -flatten`, `dfflibmap` and `abc` onto `sg13g2_stdcell_typ_1p20V_25C.lib`). Each flop's clock pin is traced back through inverters and buffers to ref_clk (125 MHz), div_clk (200 MHz) or dcc_clk (62.5 MHz). The cells on those clock paths count as clock load. Every other net takes the fastest domain among the nets that drive it, starting from the flop outputs, the register port and rst_n (ref) and the restorer's detector inputs (dcc). The power is

P = sum over the domains of f V^2 (C_clock + 0.1 C_other)

where C_clock is the input capacitance of the flops' clock pins and the clock path cells, C_other is the input capacitance of every other pin on a net of that domain, f is the domain's clock and V is the corner's supply. Pin capacitances are the Liberty's `capacitance` values at every corner. Constant pins are left out. The estimate leaves out the cells' internal power, leakage, wire capacitance and the output port loads. div_clk is taken at 200 MHz, its rate during the band search, although it runs at 125 MHz in lock.

| Domain | Flops | Clock load | Other inputs |
|---|---|---|---|
| ref | 216 | 0.598 pF | 7.20 pF |
| div | 146 | 0.404 pF | 4.86 pF |
| dcc | 79 | 0.256 pF | 3.50 pF |

## Noise

### Pump

noise_pump.sp holds up, upb, dn and dnb at static levels and feeds the pump from bias_gen, whose oscillator and CML outputs end in diodes of their input sizes. vcp is held at vdd/2 through a 0 V source, and a 1 ohm CCVS turns that source's current into the output voltage of a `.noise` run from 10 kHz to 1 MHz with the default solver. The noise includes every device and resistor of the pump and bias_gen. The hold follower is off (hold low), and the loop filter and the detector are not in the run.

| Key | State | Frequency |
|---|---|---|
| noise_pump_on_10k_a2_hz, noise_pump_on_a2_hz | up and dn both on | 10 kHz, 1 MHz |
| noise_pump_off_10k_a2_hz, noise_pump_off_a2_hz | both off, bleed only | 10 kHz, 1 MHz |

### Reference edge

noise_reference.sp drives ref_buf from a 1 V, 80 ps edge behind 50 ohm, as in benches/ref_buf.sp, with the pfd as its load. A transient gives the edge's slope over 50 mV either side of the threshold at the buffer's input node and at ref. For the `.noise` run, a noiseless integrator (G sources and a capacitor, crossover near 1e-4 rad/s) puts a dc current into the AC-coupled input node and holds ref at vdd/2.

noise_reference_s2_hz = S_in / (dV/dt at the input)^2

S_in is the input-referred voltage noise density of that run at its white floor, which is the minimum over 1 kHz to 10 GHz and lies between about 100 MHz and 2 GHz. The output noise at ref is not used directly. With every stage held at its threshold at once, the chain's dc gain of several thousand brings it to about 1e-7 V^2/Hz at 1 to 30 MHz, which no switching edge sees. Holding ref at 0.4 or 0.6 of vdd gave the same floor to four digits in a hand run at tt, because the floor is set by the input stage and the 50 ohm source.

The figure includes the noise of ref_buf's devices, its feedback and coupling devices and the 50 ohm source resistance. It leaves out the reference source's own phase noise (the source is ideal), the pfd's internal devices, and the supply. It is the continuous density. Edges 8 ns apart sample this noise, which is white up to about 2 GHz, so the density that the loop sees at low offsets can be up to about 2B/fref, or roughly 30 times, higher. Even then the term stays under 0.01 ps rms over the loop bandwidth at every corner.

## Results

Runs at BAND 8 and VCTRL vdd/2, on the schematic netlists that `signoff sim` writes for benches loop and duty (concatenated) with its corner headers. The scripts benches/model/power.sh and noise.sh were run by hand at tt, slow and fast on the circuits of commit 782b8b5, in folders outside the repository. Bench model runs the same scripts at each corner.

| Key | tt | slow | fast |
|---|---|---|---|
| power_bias_gen_w | 2.148e-4 | 1.726e-4 | 2.658e-4 |
| power_ref_buf_w | 1.822e-5 | 1.355e-5 | 2.387e-5 |
| power_pfd_w | 2.526e-5 | 2.241e-5 | 2.870e-5 |
| power_pump_w | 2.034e-4 | 1.565e-4 | 2.615e-4 |
| power_vco_w | 8.164e-3 | 6.448e-3 | 1.038e-2 |
| power_vco_buf_w | 2.395e-3 | 1.782e-3 | 3.149e-3 |
| power_dividers_w | 2.970e-3 | 2.455e-3 | 3.561e-3 |
| power_duty_w | 2.017e-3 | 1.746e-3 | 2.300e-3 |
| power_logic_w (estimate) | 5.48e-4 | 4.95e-4 | 6.04e-4 |
| sum | 16.56 mW | 13.29 mW | 20.58 mW |
| noise_pump_on_10k_a2_hz | 1.453e-20 | 1.125e-20 | 1.725e-20 |
| noise_pump_on_a2_hz | 3.290e-22 | 2.955e-22 | 3.549e-22 |
| noise_pump_off_10k_a2_hz | 2.750e-22 | 2.166e-22 | 3.244e-22 |
| noise_pump_off_a2_hz | 1.074e-23 | 1.056e-23 | 1.060e-23 |
| noise_reference_s2_hz | 3.22e-37 | 6.26e-37 | 1.64e-37 |

The duty figure is the generation run. Detection gave 1.34, 1.18 and 1.55 mW. The dividers split into 1.72, 1.36 and 2.15 mW for the mmd and 1.25, 1.09 and 1.41 mW for the lane and word stages.

At tt the sum of 16.6 mW is well inside the specification's 100 mW and the 30 mW of the power budget. Against the budget's rows, the oscillator and its buffers take 10.6 mW against 8 mW, the dividers 3.0 mW against 10 mW (the spine's output drivers are not in these runs), pump, detector, reference buffer and bias 0.46 mW against 2 mW, the logic estimate 0.55 mW against 4 mW, and the restorer 2.0 mW against 6 mW.

Both scripts together took 170 to 200 s of CPU a corner on the shared machine (197 s at tt, 175 s at slow and 184 s at fast), of which the two restorer runs were about 90 s. The logic estimate follows `rtl/` as it stood in these runs (2085 cells).
