LAPEL model bench: loop filter between the pump and the oscillator's control input

.param vdd = 1.2
.param band = 7
.param band3 = {floor(band/8)}
.param band2 = {floor(band/4) - 2*floor(band/8)}
.param band1 = {floor(band/2) - 2*floor(band/4)}
.param band0 = {band - 2*floor(band/2)}

vsupply vdd 0 {vdd}
venable en 0 {vdd}
vhold hold 0 0
vband0 band0 0 {band0*vdd}
vband1 band1 0 {band1*vdd}
vband2 band2 0 {band2*vdd}
vband3 band3 0 {band3*vdd}

* pump idle, up and dn off
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* vcp held at vmid through a choke that is open at every analysis frequency
vbias bias_source 0 {vdd/2}
lbias bias_source vcp 1meg
iinject 0 vcp dc 0 ac 1

* blocks, with zero-volt sources that read the pump's and the oscillator's own currents
xbias_gen en iref ibias_vco ibias_cml vmid vdd 0 bias_gen
xcml_diode ibias_cml ibias_cml 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
vpump_sense vcp vcp_pump 0
xpump up upb dn dnb iref en hold vmid vcp_pump vdd 0 pump
xloop_filter vcp vctrl vdd 0 loop_filter
voscillator_sense vctrl vctrl_oscillator 0
xvco vctrl_oscillator band0 band1 band2 band3 ibias_vco outp outn vdd 0 vco

* single elements as drawn in loop_filter, at vmid, for the check against the fit
vr1_unit r1_unit 0 dc {vdd/2} ac 1
vr1_return r1_return 0 dc {vdd/2}
xr1_unit r1_unit r1_return 0 rppd w=2u l=7.47u
vr3_unit r3_unit 0 dc {vdd/2} ac 1
vr3_return r3_return 0 dc {vdd/2}
xr3_unit r3_unit r3_return 0 rppd w=1u l=38.65u
vc1_unit c1_unit 0 dc {vdd/2} ac 1
xc1_unit c1_unit 0 cap_cmim w=81.6u l=81.6u
vc2_unit c2_unit 0 dc {vdd/2} ac 1
xc2_unit c2_unit 0 cap_cmim w=34.6u l=34.6u

.nodeset v(xbias_gen.pb)=0.55 v(xbias_gen.o1)=0.46 v(xbias_gen.nm)=0.46 v(xbias_gen.x)=0.3
+ v(xbias_gen.ntail)=0.78 v(xbias_gen.ss)=1.11 v(xbias_gen.st)=0.46

.control
set num_threads=1

* 10 kHz, 1 MHz and 30 MHz: below the zero, near crossover and above the r3 c3 pole
let frequencies = vector(3)
let frequencies[0] = 10e3
let frequencies[1] = 1e6
let frequencies[2] = 30e6
let tau1 = vector(3) * 0
let tau3 = vector(3) * 0
let m_z = vector(3) * 0
let m_ctrl = vector(3) * 0
let b = vector(3) * 0
let g_real = vector(3) * 0
let g_z = vector(3) * 0
let g_ctrl = vector(3) * 0
let c_pump = vector(3) * 0
let c_oscillator = vector(3) * 0
let r1_segment = 0
let r3_segment = 0
let c1_segment = 0
let c2_segment = 0
let k = 0
while k < 3
  let f = frequencies[k]
  ac lin 1 $&f $&f
  let w = 2 * pi * f
  let vcp_ac = v(vcp)
  let vz_ac = v(xloop_filter.vz)
  let vctrl_ac = v(vctrl)

  * r1 c1 and r3 c3 from the voltage ratios across r1 and r3
  let ratio1 = (vcp_ac - vz_ac) / vz_ac
  let ratio3 = (vcp_ac - vctrl_ac) / vctrl_ac
  let tau1[k] = imag(ratio1) / w
  let tau3[k] = imag(ratio3) / w

  * the admittance at vcp is g + jw(c2 + c1 vz/vcp + c3 vctrl/vcp), and its imaginary part holds
  * no g, so three frequencies give c1, c2 and c3
  let y = 1 / vcp_ac
  let z_share = vz_ac / vcp_ac
  let ctrl_share = vctrl_ac / vcp_ac
  let m_z[k] = real(z_share)
  let m_ctrl[k] = real(ctrl_share)
  let b[k] = imag(y) / w
  let g_real[k] = real(y)
  let g_z[k] = w * imag(z_share)
  let g_ctrl[k] = w * imag(ctrl_share)
  let c_pump[k] = imag(i(vpump_sense) / v(vcp_pump)) / w
  let c_oscillator[k] = imag(i(voscillator_sense) / v(vctrl_oscillator)) / w
  if k = 1
    let r1_segment = 1 / real(-i(vr1_unit))
    let r3_segment = 1 / real(-i(vr3_unit))
    let c1_segment = imag(-i(vc1_unit)) / w
    let c2_segment = imag(-i(vc2_unit)) / w
  end
  destroy all
  let k = k + 1
end

* c1 m_z + c2 + c3 m_ctrl = b at each frequency, by Cramer's rule
let det = m_z[0] * (m_ctrl[2] - m_ctrl[1]) - m_z[1] * (m_ctrl[2] - m_ctrl[0]) + m_z[2] * (m_ctrl[1] - m_ctrl[0])
let det1 = b[0] * (m_ctrl[2] - m_ctrl[1]) - b[1] * (m_ctrl[2] - m_ctrl[0]) + b[2] * (m_ctrl[1] - m_ctrl[0])
let det3 = m_z[0] * (b[2] - b[1]) - m_z[1] * (b[2] - b[0]) + m_z[2] * (b[1] - b[0])
let c1 = det1 / det
let c3 = det3 / det
let c2 = b[1] - c1 * m_z[1] - c3 * m_ctrl[1]
let g_pump = g_real[0] + c1 * g_z[0] + c3 * g_ctrl[0]
let t1 = tau1[1]
let t3 = tau3[1]
let r1 = t1 / c1
let r3 = t3 / c3
echo filter_r1_ohm = $&r1
echo filter_c1_f = $&c1
echo filter_c2_f = $&c2
echo filter_r3_ohm = $&r3
echo filter_c3_f = $&c3

* details and the drawn elements at this corner
let x = tau1[0]
echo tau1_10k_s = $&x
let x = tau1[1]
echo tau1_1meg_s = $&x
let x = tau1[2]
echo tau1_30meg_s = $&x
let x = tau3[0]
echo tau3_10k_s = $&x
let x = tau3[1]
echo tau3_1meg_s = $&x
let x = tau3[2]
echo tau3_30meg_s = $&x
echo pump_output_conductance_s = $&g_pump
let x = c_pump[1]
echo pump_output_c_f = $&x
let x = c_oscillator[1]
echo oscillator_input_c_f = $&x
let x = c_oscillator[2]
echo oscillator_input_c_30meg_f = $&x
* c2 with the pump's output, c3 with the oscillator's input and loop_filter's 20 fF of wire
let drawn_r1 = 11 * r1_segment
let drawn_c1 = 8 * c1_segment
let drawn_c2 = c2_segment + c_pump[1]
let drawn_r3 = r3_segment
let drawn_c3 = c_oscillator[1] + 20e-15
echo drawn_r1_ohm = $&drawn_r1
echo drawn_c1_f = $&drawn_c1
echo drawn_c2_f = $&drawn_c2
echo drawn_r3_ohm = $&drawn_r3
echo drawn_c3_f = $&drawn_c3
rusage totcputime
.endc

.end
