LAPEL oscillator bench: 16 bands at five control voltages behind the loop filter
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/bias_gen.sp
.include ../circuits/loop_filter.sp
.include ../circuits/vco.sp
.include ../circuits/vco_buf.sp
.include ../circuits/div23_cml.sp
.include ../circuits/div2_tspc.sp

* run and frequency window
* Frequency is read over three cycles from the first rising crossing after window_start, when the
* slow corner's band 15 is within 4% of its amplitude.
.param window_start=4.0n run_stop=5.5n
.csparam window_start={window_start}
.csparam run_stop={run_stop}

* control window and start-up
.param vmid={vdd/2} vlo=0.3 vhi={vdd-0.3} dv=0.05
.param tank_cm={vdd} imbalance=10m
.csparam vmid={vmid}
.csparam vlo={vlo}
.csparam vhi={vhi}
.csparam dv={dv}
.csparam vdd_level={vdd}

* settled run and presets
* vctrl and the varactors' coupled nodes take tens of ns to settle after start-up, so every run
* but the settled one starts them offset by the kick that the settled run shows in the read
* window. The settled run starts from the operating point and is read over its last 30 cycles.
.param settle_band=7 settle_stop=200n
.param vctrl_start={vmid} w_start=0
.csparam settle_band={settle_band}
.csparam settle_stop={settle_stop}

* runs
* mode 0 is the bench: the settled run, then every band at the five control voltages. Mode 1 is
* the settled run and every band at vmid. Mode 2 runs the bands of band_mask at the other four
* control voltages, with the presets and node level that a mode 1 run printed.
.param mode=0 band_mask=0 preset_vctrl=0 preset_w=0 w_settled=0 settle_slope=0
.csparam mode={mode}
.csparam band_mask={band_mask}
.csparam preset_vctrl={preset_vctrl}
.csparam preset_w={preset_w}
.csparam w_settled={w_settled}
.csparam settle_slope={settle_slope}

* supplies
vdd_vco vdd_vco 0 {vdd}
vdd_buf vdd_buf 0 {vdd}
vdd_aux vdd_aux 0 {vdd}

* bias
xbias vdd_aux iref_pump ibias_vco ibias_cml vmid_bias vdd_aux 0 bias_gen
xiref_load iref_pump iref_pump 0 0 sg13_lv_nmos w=5u l=1u ng=5    ; the pump's input diode

* control, the pump's node held by the bench
vcp vcp 0 {vmid}
xfilter vcp vctrl vdd_aux 0 loop_filter

* band bits, through the logic's output impedance
vbit0 bit0_in 0 0
vbit1 bit1_in 0 0
vbit2 bit2_in 0 0
vbit3 bit3_in 0 0
rbit0 bit0_in band0 1k
rbit1 bit1_in band1 1k
rbit2 bit2_in band2 1k
rbit3 bit3_in band3 1k

xvco vctrl band0 band1 band2 band3 ibias_vco outp outn vdd_vco 0 vco
xbuf outp outn mmd_p mmd_n clk vdd_buf 0 vco_buf

* next stages
* The first divider cell divides by 2 with modin low, and the lane divider toggles. Their outputs
* carry the clock gates of the cells after them.
xdiv mmd_p mmd_n ibias_cml 0 0 modout div_clk vdd_aux 0 div23_cml
cdiv_clk div_clk 0 20f                                              ; div23 clock gates and wire
xlane clk lane laneb vdd_aux 0 div2_tspc
clane lane 0 60f                                                    ; 50 fF route and the word divider

* operating point guesses at tt
* The divider's clock is balanced at the operating point and bias_gen has a start-up loop, so
* without these every run's operating point went through gmin stepping, about 1.5 s of 11 s.
.nodeset v(xbias.pb)=0.55 v(xbias.o1)=0.46 v(xbias.nm)=0.46 v(xbias.x)=0.3 v(xbias.ntail)=0.78
+ v(xbias.ss)=1.11 v(xbias.st)=0.46
+ v(xdiv.a_p)=1.04 v(xdiv.a_n)=1.04 v(xdiv.q_p)=1.04 v(xdiv.q_n)=1.04
+ v(xdiv.m_p)=0.87 v(xdiv.m_n)=1.2 v(xdiv.s_p)=0.88 v(xdiv.s_n)=1.2
+ v(xdiv.ta)=0.23 v(xdiv.tad)=0.48 v(xdiv.tah)=0.47 v(xdiv.tat)=0.44
+ v(xdiv.tq)=0.24 v(xdiv.tqd)=0.47 v(xdiv.tqh)=0.47
+ v(xdiv.tm)=0.25 v(xdiv.tmd)=0.91 v(xdiv.tmh)=0.56 v(xdiv.tmt)=0.77
+ v(xdiv.ts)=0.24 v(xdiv.tsd)=0.88 v(xdiv.tsh)=0.55 v(xdiv.tst)=0.55
+ v(xdiv.tom)=0.26 v(xdiv.toq)=0.32
+ v(xlane.q)=0.2 v(xlane.x)=0.1 v(xlane.y)=0.63

* loop gain probe
* ac only, and an open circuit in the transient
iprobe outn outp dc 0 ac 1

* start-up
* The operating point holds the 10 mV imbalance across the coil's 1.5 ohm halves, so the coil
* currents also start 3.3 mA apart and the tank's first swing is about 0.1 V.
.ic v(outp)={tank_cm + imbalance/2} v(outn)={tank_cm - imbalance/2}
.ic v(vctrl)={vctrl_start} v(xvco.wp)={w_start} v(xvco.wn)={w_start}

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let f_run = vector(80) * 0
let v_run = vector(80) * 0
let startup = vector(80) * 0
let measured = vector(80) * 0
let gain = vector(5) * 0
let amp = vector(16) * 0
let i_vco = vector(16) * 0
let i_buf = vector(16) * 0
let mmd_amp = vector(16) * 0
let mmd_cm = vector(16) * 0
let clk_hi = vector(16) * 0
let clk_lo = vector(16) * 0
let divide = vector(32) * 0

* values that must outlive destroy all are made here and set by index
let kick_vctrl = preset_vctrl
let kick_w = preset_w
let w_ref = w_settled
let slope_ref = settle_slope
let f_settled = 0
let w_op = 0

* tank common mode and coupled node level, the same in every band and at every control voltage
op
let common = (v(outp) + v(outn)) / 2
set tank = $&common
echo tank_cm_v = $tank
let w_op[0] = (v(xvco.wp) + v(xvco.wn)) / 2
set w_level = $&w_op
alterparam tank_cm = $tank
alterparam w_start = $w_level
reset
destroy all

* control voltages, band bits and the bands to run
let set_voltage = vector(5) * dv + vmid - 2 * dv
let set_voltage[0] = vlo
let set_voltage[4] = vhi
let bit_level = vector(4) * 0
let use_band = vector(16) * 0 + 1
if mode = 2
  let mask = band_mask
  foreach b 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
    let use_band[$b] = mask - 2 * floor(mask / 2)
    let mask = floor(mask / 2)
  end
end

* settled run, from the operating point at vmid
let preset_trim = vector(5) * 0
let trim_vctrl = vector(2) * 0
let trim_w = vector(2) * 0
if mode < 2
  let bit_level[0] = (settle_band - 2 * floor(settle_band / 2)) * vdd_level
  let bit_level[1] = (floor(settle_band / 2) - 2 * floor(settle_band / 4)) * vdd_level
  let bit_level[2] = (floor(settle_band / 4) - 2 * floor(settle_band / 8)) * vdd_level
  let bit_level[3] = floor(settle_band / 8) * vdd_level
  alter vbit0 dc = bit_level[0]
  alter vbit1 dc = bit_level[1]
  alter vbit2 dc = bit_level[2]
  alter vbit3 dc = bit_level[3]
  tran 5p $&settle_stop
  let vd = v(outp) - v(outn)
  let w_wave = (v(xvco.wp) + v(xvco.wn)) / 2
  meas tran t_open when vd=0 rise=1 td=$&window_start
  meas tran t_close when vd=0 rise=4 td=$&window_start
  meas tran early_vctrl avg v(vctrl) from=$&t_open to=$&t_close
  meas tran early_w avg w_wave from=$&t_open to=$&t_close
  let settle_from = settle_stop - 12e-9
  meas tran t_first when vd=0 rise=1 td=$&settle_from
  meas tran t_last when vd=0 rise=31 td=$&settle_from
  meas tran final_vctrl avg v(vctrl) from=$&t_first to=$&t_last
  meas tran final_w avg w_wave from=$&t_first to=$&t_last
  let f_settled[0] = 30e-9 / (t_last - t_first)
  let kick_vctrl[0] = final_vctrl - early_vctrl
  let kick_w[0] = final_w - early_w
  let w_ref[0] = final_w
  let slope_ref[0] = (3e-9 / (t_close - t_open) - f_settled) / (early_vctrl - vmid - early_w + final_w)
  destroy all
  let x = f_settled
  echo settled_ghz = $&x
  let x = kick_vctrl
  echo preset_vctrl_v = $&x
  let x = kick_w
  echo preset_w_v = $&x
  let x = w_ref
  echo w_settled_v = $&x
  let x = slope_ref
  echo settle_slope_ghz_v = $&x
end

foreach p 2 1 3 0 4
  let take = (mode eq 0) + (mode eq 1) * ($p eq 2) + (mode eq 2) * ($p ne 2)
  if take > 0

    * presets at this control voltage
    * The start-up kick changes with the control voltage and the band, so trial runs of bands 0
    * and 15 from the settled run's presets give what is left of it at each end of the bank, and
    * each band's presets take its share of that.
    let start = set_voltage[$p] + kick_vctrl
    set start_level = $&start
    alterparam vctrl_start = $start_level
    let start = w_op + kick_w
    set start_level = $&start
    alterparam w_start = $start_level
    reset
    alter vcp dc = set_voltage[$p]
    foreach e 0 1
      let level = $e * vdd_level
      alter vbit0 dc = level
      alter vbit1 dc = level
      alter vbit2 dc = level
      alter vbit3 dc = level
      tran 5p $&run_stop
      let vd = v(outp) - v(outn)
      let w_wave = (v(xvco.wp) + v(xvco.wn)) / 2
      meas tran t_open when vd=0 rise=1 td=$&window_start
      meas tran t_close when vd=0 rise=4 td=$&window_start
      meas tran trial_vctrl avg v(vctrl) from=$&t_open to=$&t_close
      meas tran trial_w avg w_wave from=$&t_open to=$&t_close
      let trim_vctrl[$e] = set_voltage[$p] - trial_vctrl
      let trim_w[$e] = w_ref - trial_w
      destroy all
    end
    let trim = vecmax(abs(trim_vctrl - trim_w)) * 1e3
    let preset_trim[$p] = trim

    foreach b 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
      if use_band[$b] > 0
        let share = $b / 15
        let start = set_voltage[$p] + kick_vctrl + trim_vctrl[0] + share * (trim_vctrl[1] - trim_vctrl[0])
        set start_level = $&start
        alterparam vctrl_start = $start_level
        let start = w_op + kick_w + trim_w[0] + share * (trim_w[1] - trim_w[0])
        set start_level = $&start
        alterparam w_start = $start_level
        reset
        let bit_level[0] = ($b - 2 * floor($b / 2)) * vdd_level
        let bit_level[1] = (floor($b / 2) - 2 * floor($b / 4)) * vdd_level
        let bit_level[2] = (floor($b / 4) - 2 * floor($b / 8)) * vdd_level
        let bit_level[3] = floor($b / 8) * vdd_level
        alter vbit0 dc = bit_level[0]
        alter vbit1 dc = bit_level[1]
        alter vbit2 dc = bit_level[2]
        alter vbit3 dc = bit_level[3]
        alter vcp dc = set_voltage[$p]

        * loop gain at band 15
        * The pair's differential conductance is -gm/2, so the tank's own loss is Re(Y) + gm/2 where
        * the admittance across the tank Y is real, and the loop gain is gm/2 over that loss.
        if $b = 15 and mode = 0
          op
          let gm_pair = @n.xvco.xm1.nsg13_lv_nmos[gm]
          set pair = $&gm_pair
          ac lin 301 2g 5g
          let y = 1 / (v(outp) - v(outn))
          let y_re = real(y)
          let y_im = imag(y)
          meas ac f_resonance when y_im=0 cross=1
          meas ac g_resonance find y_re at=f_resonance
          let gain[$p] = $pair / 2 / (g_resonance + $pair / 2)
          destroy all
        end

        tran 5p $&run_stop
        let vd = v(outp) - v(outn)
        let w_wave = (v(xvco.wp) + v(xvco.wn)) / 2
        meas tran t_open when vd=0 rise=1 td=$&window_start
        meas tran t_close when vd=0 rise=4 td=$&window_start
        meas tran vd_max max vd from=$&t_open to=$&t_close
        meas tran vd_min min vd from=$&t_open to=$&t_close
        meas tran vctrl_mean avg v(vctrl) from=$&t_open to=$&t_close
        meas tran w_mean avg w_wave from=$&t_open to=$&t_close
        let rise_level = 0.45 * (vd_max - vd_min)
        let fall_level = -rise_level
        meas tran t_rise when vd=$&rise_level rise=1
        meas tran t_fall when vd=$&fall_level fall=1

        * the varactors see vctrl less their coupled node, so the control voltage of a run is
        * taken as that difference against the settled run's
        let run = $b * 5 + $p
        let f_run[$&run] = 3e-9 / (t_close - t_open)
        let v_run[$&run] = vctrl_mean - w_mean + w_ref
        let startup[$&run] = ((t_rise lt t_fall) * t_rise + (t_rise ge t_fall) * t_fall) * 1e9
        let measured[$&run] = 1

        if $p = 2 and mode = 0
          meas tran i_v avg i(vdd_vco) from=$&t_open to=$&t_close
          meas tran i_b avg i(vdd_buf) from=$&t_open to=$&t_close
          meas tran mp_max max v(mmd_p) from=$&t_open to=$&t_close
          meas tran mp_min min v(mmd_p) from=$&t_open to=$&t_close
          meas tran ck_max max v(clk) from=$&t_open to=$&t_close
          meas tran ck_min min v(clk) from=$&t_open to=$&t_close
          let half = vdd_level / 2
          meas tran cml_first when v(div_clk)=$&half rise=1 td=$&window_start
          meas tran cml_second when v(div_clk)=$&half rise=2 td=$&window_start
          meas tran lane_first when v(lane)=$&half rise=1 td=$&window_start
          meas tran lane_second when v(lane)=$&half rise=2 td=$&window_start
          let divide[$b] = (cml_second - cml_first) / (t_close - t_open) * 3
          let lane_index = $b + 16
          let divide[$&lane_index] = (lane_second - lane_first) / (t_close - t_open) * 3
          let amp[$b] = (vd_max - vd_min) / 2
          let i_vco[$b] = -1e3 * i_v
          let i_buf[$b] = -1e3 * i_b
          let mmd_amp[$b] = (mp_max - mp_min) / 2
          let mmd_cm[$b] = (mp_max + mp_min) / 2
          let clk_hi[$b] = ck_max
          let clk_lo[$b] = ck_min
        end

        * every net on an sg13_lv terminal of vco and vco_buf, for lapel_measure stress
        * The list follows the present cells, and the measure stops on a net that a new cell adds.
        if mode = 0
          wrdata stress_b{$b}_p{$p}.data v(outp) v(outn) v(ibias_vco) v(xvco.pdiode) v(xvco.ngate) v(vdd_vco)
          + v(xvco.ctap) v(xvco.pgate) v(xvco.wp) v(vctrl) v(xvco.wn) v(xvco.n1) v(xvco.vbw) v(xvco.n2)
          + v(xvco.bandb0) v(band0) v(xvco.vhalf) v(xvco.sw0p) v(xvco.swg0) v(xvco.sw0n) v(xvco.bandb1)
          + v(band1) v(xvco.sw1p) v(xvco.swg1) v(xvco.sw1n) v(xvco.bandb2) v(band2) v(xvco.sw2p) v(xvco.swg2)
          + v(xvco.sw2n) v(xvco.bandb3) v(band3) v(xvco.sw3p) v(xvco.swg3) v(xvco.sw3n) v(xbuf.nbias) v(mmd_n)
          + v(xbuf.cg_p) v(xbuf.cml_tail) v(mmd_p) v(xbuf.cg_n) v(xbuf.c1) v(xbuf.ci) v(vdd_buf) v(xbuf.c2)
          + v(clk) v(xbuf.d1) v(xbuf.di) v(xbuf.d2)
        end
        destroy all
      end
    end
  end
end

* frequencies at the set control voltages
* The presets leave the varactors a few mV from their settled bias in the window, so each
* frequency is moved to its set voltage along the band's slope there: the chord from vmid - dv to
* vmid + dv for those two points, the chord to the neighbouring point for the two ends, and the
* settled run's slope at vmid.
let f_lo = vector(16) * 0
let f_mid = vector(16) * 0
let f_hi = vector(16) * 0
let kvco = vector(16) * 0
let offset = vector(16) * 0
foreach b 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let first = $b * 5
  let last = first + 4
  let fr = f_run[$&first,$&last]
  let vr = v_run[$&first,$&last]
  let made = measured[$&first,$&last]
  if made[2] > 0
    let f_mid[$b] = fr[2] - slope_ref * (vr[2] - vmid)
  end
  if made[0] > 0
    let slope = (fr[3] - fr[1]) / (vr[3] - vr[1])
    let slope_lo = (fr[1] - fr[0]) / (vr[1] - vr[0])
    let slope_hi = (fr[4] - fr[3]) / (vr[4] - vr[3])
    let f_lo[$b] = fr[0] - slope_lo * (vr[0] - vlo)
    let f_hi[$b] = fr[4] - slope_hi * (vr[4] - vhi)
    let kvco[$b] = slope * 1e3
  end
  let offset[$b] = vecmax(abs(vr - set_voltage) * made)
end

foreach b 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let first = $b * 5
  if measured[$&first] > 0
    let x = f_lo[$b]
    echo f_b{$b}_lo_ghz = $&x
  end
  let index = first + 2
  if measured[$&index] > 0
    let x = f_mid[$b]
    echo f_b{$b}_mid_ghz = $&x
  end
  if measured[$&first] > 0
    let x = f_hi[$b]
    echo f_b{$b}_hi_ghz = $&x
    let x = kvco[$b]
    echo kvco_b{$b}_mhz_v = $&x
  end
end

if mode = 0

  * the short read against the settled run at the same band and voltage
  let x = (f_mid[settle_band] - f_settled) * 1e3
  echo settled_error_mhz = $&x
  let x = vecmax(abs(preset_trim))
  echo preset_trim_mv = $&x

  * band 0 is the highest, band 15 the lowest
  let fmin = vecmin(f_lo)
  let fmax = vecmax(f_hi)
  let reach_up = vecmin(f_hi - f_mid) * 1e3
  let reach_dn = vecmin(f_mid - f_lo) * 1e3
  let kvco_min = vecmin(kvco)
  let kvco_max = vecmax(kvco)

  * bands that reach into 3.12 to 3.28 GHz
  let locking = (f_hi ge 3.12) * (f_lo le 3.28)
  let kvco_lock_min = vecmin(kvco * locking + 1e4 * (1 - locking))
  let kvco_lock_max = vecmax(kvco * locking)

  let overlap = vector(15)
  let step = vector(15)
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let upper = $k
    let lower = $k + 1
    let span = min(f_hi[upper] - f_lo[upper], f_hi[lower] - f_lo[lower])
    let overlap[$k] = (f_hi[lower] - f_lo[upper]) / span * 100
    let step[$k] = (f_mid[upper] / f_mid[lower] - 1) * 100
  end
  let overlap_min = vecmin(overlap)
  let step_min = vecmin(step)
  let step_max = vecmax(step)
  let amp_min = vecmin(amp)
  let amp_max = vecmax(amp)
  let i_vco_max = vecmax(i_vco)
  let i_buf_max = vecmax(i_buf)
  let mmd_amp_min = vecmin(mmd_amp)
  let mmd_cm_min = vecmin(mmd_cm)
  let mmd_cm_max = vecmax(mmd_cm)
  let clk_hi_min = vecmin(clk_hi)
  let clk_lo_max = vecmax(clk_lo)
  let startup_max = vecmax(startup)
  let gain_min = vecmin(gain)
  let offset_max = vecmax(abs(offset)) * 1e3
  let divide_min = vecmin(divide)
  let divide_max = vecmax(divide)

  echo fmin_ghz = $&fmin
  echo fmax_ghz = $&fmax
  echo overlap_pct = $&overlap_min
  echo reach_up_mhz = $&reach_up
  echo reach_down_mhz = $&reach_dn
  echo kvco_min_mhz_v = $&kvco_min
  echo kvco_max_mhz_v = $&kvco_max
  echo kvco_lock_min_mhz_v = $&kvco_lock_min
  echo kvco_lock_max_mhz_v = $&kvco_lock_max
  echo band_step_min_pct = $&step_min
  echo band_step_max_pct = $&step_max
  echo i_vco_ma = $&i_vco_max
  echo i_buf_ma = $&i_buf_max
  echo amplitude_v = $&amp_min
  echo amplitude_max_v = $&amp_max
  echo mmd_amplitude_v = $&mmd_amp_min
  echo mmd_cm_min_v = $&mmd_cm_min
  echo mmd_cm_max_v = $&mmd_cm_max
  echo clk_high_v = $&clk_hi_min
  echo clk_low_v = $&clk_lo_max
  echo load_divide_min = $&divide_min
  echo load_divide_max = $&divide_max
  echo startup_ns = $&startup_max
  echo loop_gain = $&gain_min
  echo vctrl_offset_mv = $&offset_max
end
rusage totcputime
.endc
.end
