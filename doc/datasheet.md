# LAPEL clock generator datasheet

LAPEL makes the 3.2 GHz, 1.6 GHz and 800 MHz clocks of a wide stacked-memory PHY from a 125 MHz reference. It is a fractional-N charge-pump loop on IHP SG13G2 with 1.2 V sg13_lv devices, rppd and rsil resistors and cap_cmim capacitors, and it carries an all-digital duty-cycle restorer that rebuilds the 800 MHz word clock at the far end of the clock spine with a programmed duty cycle.

The reference enters an AC-coupled, self-biased receiver (ref_buf) and reaches a TSPC phase-frequency detector (pfd). The current-steering pump (pump) switches 100 µA each way through a replica-biased mirror and steers a constant 12 µA bleed, so the detector works on one side of zero. The third-order passive filter (loop_filter) holds R1 of 11 kΩ, C1 of 80 pF, C2 of about 2 pF with the pump output, and R3 of 10 kΩ in front of C3, which sits inside the oscillator at its control input. The oscillator (vco) is a cross-coupled NMOS pair on a 1.5 nH centre-tapped coil of Q 10. Its current source feeds the centre tap, so the tank sits near the pair's gate-source voltage and no thin-oxide device sees more than 1.6 V. A 4-bit switched-capacitor bank sets the band, and AC-coupled MOS varactors tune within it. The buffer (vco_buf) isolates the tank and gives the CML pair for the divider and a CMOS 3.2 GHz clock.

The multi-modulus divider (mmd) chains one CML 2/3 cell (div23_cml) and three TSPC cells (div23) for ratios 16 to 31. A MASH 1-1-1 modulator with a 20-bit fraction, clocked on the divider output, sets the ratio. Two TSPC divide-by-two stages (div2_tspc) give the lane clock and the word clock.

The loop bandwidth is not trimmed. The pump current is a fixed fraction of the supply forced across an rppd resistor of the same segment as R1, so Icp·R1 moves with the supply alone. The band search holds the control voltage at vdd/2, where the oscillator gain at a given frequency depends only on the varactor slope. The bandwidth therefore stays inside its limits at every corner and channel with no calibration of the pump.

The logic (`lapel_top`) holds the register block, the start-up sequencer, the counting band search, the lock detector, the modulator and the restorer's sequencer. It runs on the reference (ref_clk), on the divider output (div_clk) and on the reference halved (62.5 MHz).

The restorer (dcc_restorer) takes the word clock after the spine. A TSPC divider makes REF, high for exactly one input period. In detection the sequencer reads that period as P fine steps with a 16-cell tri-state coarse line, a pulse-width identifier at taps 4, 8, 12 and 15, and a three-cell fine line at a quarter of the coarse step, after a 2-bit load trim has brought the coarse step into 83 to 125 ps. In generation a one-shot three coarse delays wide starts two paths on each rising input edge. The matching line sets the output flop, and the coarse line, muxes and fine line reset it D fine steps later. The delay is set in half steps as round(code·(4P + 2 + C)/32), where C is the correction that a check of the set and reset paths at one period finds. Codes 5 to 11 give 31.25% to 68.75% in 6.25% steps.

```
 ref_in ─▶ ref_buf ─▶ pfd ─▶ pump ─▶ loop_filter ─▶ vco ─▶ vco_buf ─┬─▶ clk, 3.2 GHz ─▶ div2_tspc ─▶ lane, 1.6 GHz ─▶ div2_tspc ─▶ word, 800 MHz
                       ▲                                            │
                       └──────────── div_out ◀── mmd ◀──────────────┘
 lapel_top: registers, start-up, band search, lock detector, modulator (p to mmd), restorer sequencer
 spine end ─▶ clk_in ─▶ dcc_restorer ─▶ out
```

## Pins

### Clock and analog pins

| Pin | Direction | Domain | Block and port | Function |
|---|---|---|---|---|
| ref_in | in | reference | ref_buf ref_in | 125 MHz reference, AC-coupled through 1 pF (the benches drive 0.8 V peak to peak from 50 Ω) |
| clk | out | 3.2 GHz | vco_buf clk | CMOS oscillator clock, which clocks the lane divider (vco_buf holds a 10 fF wire estimate on it) |
| lane, laneb | out | 1.6 GHz | first div2_tspc out, outb | lane clock for the serializers (50 fF each in the benches) |
| word, wordb | out | 800 MHz | second div2_tspc out, outb | word clock into the spine (100 fF each in the benches) |
| clk_in | in | 800 MHz | dcc_restorer clk_in | word clock at the end of the spine (the benches drive it through 50 Ω and 20 fF) |
| out | out | 800 MHz | dcc_restorer out | restored word clock (wclk_out), loaded by an sg13g2_buf_4 in the benches |
| vdd, vss | supply | | every block | see Supplies |

### Logic pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| rst_n | in | asynchronous | active-low reset, synchronised into the reference and divider domains |
| reg_write | in | ref_clk | write strobe, taken on a rising reference edge |
| reg_address[3:0] | in | ref_clk | register address |
| reg_write_data[15:0] | in | ref_clk | write data |
| reg_read_data[15:0] | out | ref_clk | read data, combinational from reg_address |
| lock | out | div_clk | loop locked |
| cal_fail | out | ref_clk | band calibration failed |
| dcc_ready | out | 62.5 MHz, gated by lock | restorer output carries the coded duty |
| dcc_cal_fail | out | 62.5 MHz | restorer path check saw no reset, output held low |

### Connections between the logic and the analog blocks

The restorer takes each control in both polarities (x and xb), made from the sequencer's single output. The benches drive each one through a kit inverter (sg13g2_inv_1).

| Logic port | Direction at the logic | Analog port | Function |
|---|---|---|---|
| ref_clk | in | ref_buf ref | reference clock of the logic and the detector |
| div_clk | in | mmd div_out | divider output |
| bias_en | out | bias_gen en | bias on |
| pump_en, pump_hold | out | pump en, hold | pump on, and vcp held at vmid during the bias wait and band search |
| band[3:0] | out | vco band0 to band3 | bank code, band 0 the fastest |
| p[3:0] | out | mmd p0 to p3 | divider ratio 16 + p, read late in each div_out period |
| dcc_det | out | det, detb | detection (high) or generation |
| dcc_line_en[3:0], dcc_mux1_sel[3:0], dcc_mux2_sel[3:0] | out | en0 to en3, q0 to q3, m0 to m3 | coarse groups, MUX1 quarter and MUX2 input, one-hot |
| dcc_fine_load[2:0], dcc_half_step, dcc_trim[1:0] | out | f0 to f2, h, t0 and t1 | fine loads, half step on the matching line, load trim |
| dcc_out_en | out | oen | output flop data |
| dcc_cpi[3:0], dcc_crs[3:0], dcc_fine, dcc_cal | in | cpi0 to cpi3, crs0 to crs3, fine, cal | detector outputs, sampled on the falling sequencer edge |
| dcc_count[1:0] | in | count0, count1 | Gray count clocked by the restorer output |

## Supplies

| Supply | Value | Use |
|---|---|---|
| vdd | 1.2 V ±5% | every block, analog and logic |
| vss | 0 V | ground and substrate of every block |

Every block has its own vdd and vss pins, and the power benches measure each block on a supply of its own. The IP takes 17.04 mW at tt. The power of each block is under Other measured figures.

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.14 to 1.26 V (1.2 V ±5%) |
| Junction temperature | -40 to 125 °C |
| Reference | 125 MHz |
| Channel N | 24.96 to 26.24 in steps of 2^-20, so 3.12 to 3.28 GHz at the oscillator |
| Outputs at N 25.6 | 3.2 GHz (clk), 1.6 GHz (lane), 800 MHz (word) |
| Restorer input | the 800 MHz word clock, judged at 30%, 50% and 70% duty |
| Duty codes | 5 to 11, for 31.25% to 68.75% in 6.25% steps |

Sign-off runs at three corners. The crossings of these ranges are covered under Special cases.

| Corner | Process | vdd, V | Temperature, °C | Passives (res, cap, hbt) |
|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typical |
| slow | ss | 1.14 | 125 | wcs |
| fast | ff | 1.26 | -40 | bcs |

## Operation

### Start-up and lock

After reset the sequencer raises bias_en and holds the pump for a bias wait of 125 reference cycles (1 µs). The band search then holds the control voltage at vmid and decides one bank bit a step over four steps. Each step waits 32 cycles after the band change and counts divider cycles at ratio 16 over 256 reference cycles, so one count is 7.8 MHz and the target is 16 N. The residual of the last step chooses between the last band and its neighbour, and the search takes about 9.4 µs in all. The loop is then released, and lock is declared after 768 reference cycles in which the reference-minus-divider count stays within ±1. Reset to lock takes at most 16.59 µs at any corner and channel (row lock_time).

### Channel change

A channel is written as FRACTION_LOW, FRACTION_HIGH and then CHANNEL, because the CHANNEL write commits the staged fraction and starts a new calibration. A retune from N 24.96 to 26.24 relocks in 15.60 µs and the return in 15.61 µs (bench logic).

### Duty cycle

The restorer detects once the loop has locked, and holds its output low meanwhile. It searches the trim, reads the period, checks the set and reset paths, and then generates the coded duty. It raises dcc_ready only after a two-bit counter clocked by its output has been seen to change, because at N = 26 the word clock is exactly 13 sequencer periods and a plain sample would read one level every cycle. A new DUTY code takes effect within a few sequencer cycles. A forced trim applies at the next detection, so it is normally written together with redetect.

## Registers

Registers are 16 bits wide in the reference domain, and unlisted bits and addresses 8 to 15 read 0. The bit detail is given in Registers and calibration, section Register map, and the step timing in its section Calibration sequence.

| Address | Name | Fields | Access | Reset |
|---|---|---|---|---|
| 0 | CHANNEL | integer of N [4:0] | read, write | 25 |
| 1 | FRACTION_LOW | fraction bits 15 to 0 [15:0] | read, write | 0 |
| 2 | FRACTION_HIGH | fraction bits 19 to 16 [3:0] | read, write | 0 |
| 3 | BAND | override band [3:0], override enable [4] | read, write | 0 |
| 4 | DUTY | code [3:0], redetect [4] (write only), trim force [5], trim value [7:6] | read, write | code 8, others 0 |
| 5 | ENABLE | loop [0], restorer [1] | read, write | 1, 1 |
| 6 | STATUS | lock [0], cal_fail [1], searching [2], band [6:3], dcc_ready [7], dcc_cal_fail [8] | read | band 7, others 0 |
| 7 | DETECT | period in fine steps [5:0], path correction in half steps [9:6] | read | 0 |

## Special cases

A channel that no band reaches raises cal_fail and never reports lock. The search flags it when it ends on an edge band and the shortfall exceeds the least reach over the corners less one count, which sets the limits at 25.4 MHz above band 0 and 24.9 MHz below band 15 at vmid. Every channel of the range lies on bands 3 to 13 at every corner. A second loss of lock on the same band without a CHANNEL write also raises cal_fail. The next CHANNEL write clears it.

A stopped reference drops lock within 6 divider cycles, and STATUS lock, STATUS dcc_ready, dcc_out_en and dcc_ready fall with it, because their synchronisers are cleared from the divider-domain lock (bench logic). When the reference returns the loop searches again. Relock took 15.59 µs after a 2 µs stop, and 17.24 and 17.26 µs after stops of 100 ns and 3 µs inside a count window, which the search abandons and counts again.

An acquisition that reaches 4096 reference cycles without lock, or a divider that stops while locked, starts a new search. Band override (BAND[4]) skips the search. Clearing the loop enable turns off the bias and pump and holds p at 0, and clearing the restorer enable holds the sequencer in reset with its output low. A restorer whose path check never sees a reset raises dcc_cal_fail and holds its output low until redetect or a new lock.

Outside sign-off, `make crossings` ran bench duty at ff, 1.14 V, 125 °C (1.23 points, ready at 144 ns) and at ss, 1.14 V, -40 °C (2.84 points, ready at 160 ns) at commit 96e8413, and bench div counted right at all four crossings at commit 9bc6d34. At ss, 1.14 V, -40 °C both restorer lines reach the output flop 412 to 449 ps wide at the longest settings, over the 391 ps window at codes 5 and 11, although bench duty meets its rows there.

## Specification rows

Unless a row says otherwise, every figure comes from `signoff run signoff/lapel.toml` in the clean-clone CI of commit 67be4d4, on the schematic with estimated wire loads. A blank corner is one at which the row is not judged. The model's rows take their parameters from block runs that bench model made at the same corner in the same run.

| Row | Limit | tt | slow | fast | Status | Source | Run |
|---|---|---|---|---|---|---|---|
| vco_low_end, GHz | at most 3.12 | 2.905 | 2.821 | 2.996 | met | schematic | bench vco |
| vco_high_end, GHz | at least 3.28 | 3.584 | 3.473 | 3.717 | met | schematic | bench vco |
| band_overlap, % | at least 30 | 57.9 | 50.7 | 63.0 | met | schematic | bench vco |
| oscillator_stress, V | at most 1.6 | 1.306 | 1.239 | 1.416 | met | schematic | bench vco, `lapel_measure stress` |
| reference_spur, dBc | at most -40 | -64.1 | -68.4 | -59.5 | met | schematic | bench pump |
| loop_bandwidth, MHz | 1.3 to 2.7 | 1.733 | 1.693 | 1.846 | met | model | bench model |
| phase_margin, degrees | at least 50 | 56.02 | 55.35 | 55.82 | met | model | bench model |
| lock_time, µs | at most 20 | 16.58 | 16.58 | 16.59 | met | model with the Verilated logic | bench model |
| jitter (estimate), ps rms | at most 1.5 | 0.957 | 1.016 | 0.940 | met | model, estimate | bench model |
| fractional_spur (stretch), dBc | at most -45 | -69.6 | -71.1 | -68.4 | met | model | bench model |
| power, mW | at most 100 | 17.04 | | | met | schematic block runs, logic estimated | bench model |
| lock_typical, ps | at most 20 | 4.52 | | | met | schematic with a fitted oscillator and divider | bench loop, settling run |
| lock_corners, ps | at most 20 | 4.52 | 5.86 | 3.46 | met | schematic with a fitted oscillator and divider | bench loop, settling run |
| model_agreement, % | at most 20 | 7.76 | 6.71 | 7.78 | met | model against schematic | bench loop, settling run and `lapel_model step` |
| divider_count, cycles | 0 | 0 | 0 | 0 | met | schematic | bench loop, ten-cycle runs |
| correction_sign | 1 | 1 | 1 | 1 | met | schematic | bench loop, ten-cycle runs |
| divider_ratio_16 and divider_ratio_31, cycles | 0 | 0 | 0 | 0 | met | schematic | bench div |
| logic_bench, failed checks | 0 | 0 | | | met | logic around the model | bench logic |
| logic_reset, unknown outputs | 0 | 0 | | | met | logic in Icarus | bench logic |

The divider rows are set in `signoff/lapel.toml` itself, and the others are the specification's locked rows.

### Duty-cycle rows

The duty rows judge the restorer with its timing core drawn and extracted (Magic, capacitance only) and its other cells as schematic with estimated wire loads. core_duty judges the drawn core alone, with its line inputs driven a code's share of the period apart.

| Row | Limit | tt | slow | fast | Status | Source | Run |
|---|---|---|---|---|---|---|---|
| duty_accuracy, points | at most 4 | 1.31 | 2.07 | 1.14 | met | extracted core | bench duty, clean-clone CI of 4bf9082 |
| duty_sigma, % | at most 1 | 0.861 | | | met | extracted core | bench duty_mismatch, ten samples, clean-clone CI of 4bf9082 |
| duty_ready (stretch), ns | at most 200 | 128.1 | 160.1 | 160.1 | met | extracted core | bench duty, clean-clone CI of 4bf9082 |
| core_duty, points | at most 4 | 0.43 | 1.29 | 0.41 | met | extracted core | bench core, `signoff sim signoff/timing_core.toml core` at commit e2fa075 |

On the schematic at commit 67be4d4, duty_accuracy read 1.61, 2.06 and 0.90 points, duty_sigma 0.726% and duty_ready 144.1, 176.1 and 160.1 ns.

### Flow rows

These come from bench flow run through `signoff sim` at commit 7ad077c, the logic of commit 5164e77 (flow/README.md).

| Row | Limit | Figure | Status | Source |
|---|---|---|---|---|
| flow_setup, ns | at least 0 | +0.0489 (slow), +0.2544 (fast) | met | routed logic, OpenSTA at the kit's slow and fast Liberty corners with a 5% derate |
| flow_hold, ns | at least 0 | 0.1912 (slow), 0.0522 (fast) | met | as above |
| flow_violations | 0 | 0 (DRC 0, antenna 0) | met | routed logic |

The routed logic holds 3,473 cells in 58,545 µm².

## Other measured figures

These come from the same CI run of commit 67be4d4 as the rows above, on the schematic.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| oscillator gain at vmid over the locking bands, MHz/V | 159 to 188 | 163 to 187 | 161 to 191 | bench vco |
| band reach from vmid, least over every band, up and down, MHz | 39.3, 37.4 | 33.5, 32.7 | 48.5, 43.4 | bench vco |
| settled read against a 200 ns run at band 7, MHz | +0.03 | -0.58 | +0.50 | bench vco |
| differential amplitude, V | 0.97 to 1.14 | 0.81 to 1.00 | 1.08 to 1.30 | bench vco |
| oscillator and buffer current, mA | 6.83, 2.07 | 5.65, 1.64 | 8.29, 2.57 | bench vco |
| start-up from a 10 mV imbalance, ns, and loop gain at band 15 | 1.65, 2.86 | 2.41, 2.12 | 1.30, 3.65 | bench vco |
| Icp·R1, V, and worst up and down mismatch, % | 1.091, 0.33 | 1.035, 1.23 | 1.149, 0.10 | bench pump |
| bands chosen at N 24.96, 25.6 and 26.24 | 9, 7, 5 | 7, 5, 3 | 12, 10, 8 | bench model |
| bandwidth at N 24.96, 25.6 and 26.24, MHz | 1.733, 1.819, 1.897 | 1.693, 1.733, 1.791 | 1.846, 1.990, 2.085 | bench model |
| jitter by source, ps rms: modulator, pump, resistors, reference, oscillator | 0.42, 0.81, 0.21, 0.00, 0.20 | 0.33, 0.90, 0.26, 0.00, 0.21 | 0.55, 0.73, 0.17, 0.00, 0.17 | bench model, worst channel |
| power, mW: vco, vco_buf, dividers, duty, logic, pump, bias_gen, pfd with ref_buf | 8.15, 2.41, 2.97, 2.36, 0.59, 0.30, 0.21, 0.04 | 6.43, 1.81, 2.46, 2.06, 0.53, 0.24, 0.17, 0.04 | 10.41, 3.13, 3.56, 2.69, 0.65, 0.38, 0.27, 0.05 | bench model |
| settling time to 20 ps, µs | 1.0 | 0.875 | 1.0 | bench loop, settling run |
| vctrl drift over ten cycles, mV | -5.9 | +3.7 | -18.0 | bench loop, run hold |
| vctrl response to a 1 ns early and late reference, mV | +92.5, -87.3 | +78.5, -77.0 | +104.0, -96.8 | bench loop, runs advance and retard |
| p change after div_out rises, ns, and count errors | 0.31, 0 | 0.43, 0 | 0.22, 0 | bench div |
| duty error at a 30% and a 70% input, points | 1.59, 1.61 | 2.06, 2.04 | 0.87, 0.90 | bench duty |
| pulse width at the output flop's set and reset inputs, ps | 282 to 287, 274 to 289 | 341 to 382, 333 to 380 | 235 to 242, 210 to 233 | bench duty |
| restorer trim code, period in fine steps, path correction in half steps | 0, 55, -1.5 | 0, 40, -2.5 | 2, 53, -0.5 | bench duty |
| restorer supply power over one code's cycle, mW | 2.32 | 2.04 | 3.12 | bench duty |
| duty at the 50% code over the ten samples, % | 48.23 to 50.85 | | | bench duty_mismatch |
| reach left over the -40 to 125 °C ramp, MHz | 20.6 | | | bench logic, with the drift of the earlier tank-on-vdd oscillator |
| timing core area, µm², and wiring capacitance, fF | 7,977 and 988 | | | `signoff run signoff/timing_core.toml --release` at commit 0717fcc, drawn layout |
| duty across a retune, lock to ready after the first lock and each relock, ns | 184.7, 191.8, 191.2 | | | `make retune`, commit 6ae62f6, restorer with the core of the first layout extracted |
| largest duty error after the relocks, points | 2.53 (code 11 at 820 MHz) | | | the same |

The logic's power is an estimate, f·V² times the clock load plus a tenth of the other pin load, over the clock domains of the Yosys netlist on the kit's cells.

## Plots

| Plot | Content |
|---|---|
| doc/plots/tuning_curves.png | Frequency against vctrl for the 16 bands at tt, slow and fast, measured at 0.3 V, vdd/2 and vdd - 0.3 V behind the loop filter, with 3.12 to 3.28 GHz shaded, from bench vco of the clean-clone CI at commit 67be4d4. |
| doc/plots/lock_transient.png | vctrl and band from the release of reset to lock at N 25.6 and tt, from `lapel_model transient` on the parameter file that bench model wrote at tt in the same run. |
| doc/plots/phase_noise.png | Output phase noise of each source and their sum from 10 kHz to 50 MHz at tt and the worst channel, from `lapel_model noise` on the same parameter file. |
| doc/plots/layout.png | The drawn timing core in the kit's layer colours, made by `make layout-plot` from build/layout/dcc_core.gds at the layout of commit e2fa075. |

## How the figures are made

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the jitter is an estimate. The oscillator's impulse sensitivity comes from 24 small charge kicks in one transient, and the device noise from `.noise` at 16 bias points of one cycle. The pump noise comes from `.noise`, the reference edge's timing noise from `.noise` at the receiver's input over the edge's slope, and the modulator's share from a locked run of the model with the Verilated modulator. The model passes each density through the loop and integrates it from 10 kHz to 50 MHz.

A transistor settling run of the closed loop would take over three hours a corner, so the loop takes two runs at every corner. The settling run (3 µs) has ref_buf, pfd, pump, bias_gen and loop_filter as transistors and the modulator in Icarus, around a phase-domain oscillator and divider fitted to the oscillator runs at that corner. Ten reference cycles on transistors alone then go on from its settled state, once as settled and once each with the reference 1 ns early and late, and give the divider count and the sign of the correction.

Every block but the restorer's timing core is simulated as a schematic with junction areas and estimated wire loads. The timing core (one-shot, fine and matching lines, output flop) is drawn by `layout/dcc_core.py` with the kit's PCells, and the duty rows and core_duty simulate its extracted netlist. Its cells were resized against that netlist, because its wiring is several times the estimates that the undrawn cells still carry.

## Open items

These stand in `signoff/pending`.

| Item | State |
|---|---|
| ten-cycle drift at fast | run hold moves vctrl by -18.0 mV against 10 mV aimed at |
| restorer width window at ss, 1.14 V, -40 °C | 412 to 449 ps against 391 ps |
| oscillator drift over temperature | not run on the centre-tap oscillator, nor the ramp at slow and fast |
| duty sweep and time step | sweep not run on the present cells nor on the extracted core, and the 10 ps step misses the 1 ps criterion at tt |
| duty at the channel's ends | bench duty runs at 800 MHz alone; the retune run read 2.53 points at 820 MHz at tt |
| wire estimates of the undrawn restorer cells | the drawn core's wiring is several times the estimates that the coarse line, muxes and detectors keep |
| sign-off on a 2-core machine | about 1.9 hours of simulation, past CI's 2 hours with the build |
