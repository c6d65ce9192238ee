LAPEL oscillator device noise into the tank nodes at 16 bias points of one cycle
.param vdd=1.2
.param band=7 vcontrol=0.6 frequency=3.2e9
.param band3={floor(band/8)}
.param band2={floor(band/4) - 2*floor(band/8)}
.param band1={floor(band/2) - 2*floor(band/4)}
.param band0={band - 2*floor(band/2)}
.csparam oscillation={frequency}

* bias point, set from the run's bias_points.sp for each point in turn
.param hold_outp=0.55 hold_outn=0.55 hold_vctrl={vcontrol} hold_wp=1 hold_wn=1
+ hold_sw0p=0 hold_sw0n=0 hold_sw1p=0 hold_sw1n=0 hold_sw2p=0 hold_sw2n=0 hold_sw3p=0 hold_sw3n=0
+ hold_cg_p=0.84 hold_cg_n=0.84 hold_ci=0.6 hold_di=0.6
.include bias_points.sp

* supplies
vdd_vco vdd_vco 0 {vdd}
vdd_buf vdd_buf 0 {vdd}
vdd_aux vdd_aux 0 {vdd}

* bias
xbias vdd_aux iref_pump ibias_vco ibias_cml vmid_bias vdd_aux 0 bias_gen
xiref_load iref_pump iref_pump 0 0 sg13_lv_nmos w=5u l=1u ng=5

* control
vcp vcp 0 {vcontrol}
xfilter vcp vctrl vdd_aux 0 loop_filter

* band bits
vbit0 bit0_in 0 {band0*vdd}
vbit1 bit1_in 0 {band1*vdd}
vbit2 bit2_in 0 {band2*vdd}
vbit3 bit3_in 0 {band3*vdd}
rbit0 bit0_in band0 1k
rbit1 bit1_in band1 1k
rbit2 bit2_in band2 1k
rbit3 bit3_in band3 1k

xvco vctrl band0 band1 band2 band3 ibias_vco outp outn vdd_vco 0 vco
xbuf outp outn mmd_p mmd_n clk vdd_buf 0 vco_buf
cmmd_p mmd_p 0 30f                                                  ; divider input and wire
cmmd_n mmd_n 0 30f
cclk clk 0 20f

* tank nodes held, each through a 1 ohm current sense
vhold_p hold_p 0 dc {hold_outp} ac 1
vsense_p hold_p outp dc 0
hsense_p sense_p 0 vsense_p 1
vhold_n hold_n 0 dc {hold_outn}
vsense_n hold_n outn dc 0
hsense_n sense_n 0 vsense_n 1

* capacitor-coupled nodes
* Each is set to its voltage at the bias point through 1 MH, which is a short for the operating
* point and over 6 Gohm at 1 kHz, so the noise circuit is left as it is. The coil's own nodes
* are left free, because the coil shorts them to the held tank nodes.
lfeed_vctrl vctrl feed_vctrl 1e6
vfeed_vctrl feed_vctrl 0 dc {hold_vctrl}
lfeed_wp xvco.wp feed_wp 1e6
vfeed_wp feed_wp 0 dc {hold_wp}
lfeed_wn xvco.wn feed_wn 1e6
vfeed_wn feed_wn 0 dc {hold_wn}
lfeed_sw0p xvco.sw0p feed_sw0p 1e6
vfeed_sw0p feed_sw0p 0 dc {hold_sw0p}
lfeed_sw0n xvco.sw0n feed_sw0n 1e6
vfeed_sw0n feed_sw0n 0 dc {hold_sw0n}
lfeed_sw1p xvco.sw1p feed_sw1p 1e6
vfeed_sw1p feed_sw1p 0 dc {hold_sw1p}
lfeed_sw1n xvco.sw1n feed_sw1n 1e6
vfeed_sw1n feed_sw1n 0 dc {hold_sw1n}
lfeed_sw2p xvco.sw2p feed_sw2p 1e6
vfeed_sw2p feed_sw2p 0 dc {hold_sw2p}
lfeed_sw2n xvco.sw2n feed_sw2n 1e6
vfeed_sw2n feed_sw2n 0 dc {hold_sw2n}
lfeed_sw3p xvco.sw3p feed_sw3p 1e6
vfeed_sw3p feed_sw3p 0 dc {hold_sw3p}
lfeed_sw3n xvco.sw3n feed_sw3n 1e6
vfeed_sw3n feed_sw3n 0 dc {hold_sw3n}
lfeed_cg_p xbuf.cg_p feed_cg_p 1e6
vfeed_cg_p feed_cg_p 0 dc {hold_cg_p}
lfeed_cg_n xbuf.cg_n feed_cg_n 1e6
vfeed_cg_n feed_cg_n 0 dc {hold_cg_n}
lfeed_ci xbuf.ci feed_ci 1e6
vfeed_ci feed_ci 0 dc {hold_ci}
lfeed_di xbuf.di feed_di 1e6
vfeed_di feed_di 0 dc {hold_di}

.nodeset v(xbias.pb)=0.55 v(xbias.o1)=0.46 v(xbias.nm)=0.46 v(xbias.x)=0.3 v(xbias.ntail)=0.78
+ v(xbias.ss)=1.11 v(xbias.st)=0.46

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  foreach node outp outn vctrl wp wn sw0p sw0n sw1p sw1n sw2p sw2n sw3p sw3n cg_p cg_n ci di
    let level = {$node}_$k
    alterparam hold_{$node} = $&level
  end
  reset
  op
  let gm_pair = @n.xvco.xm1.nsg13_lv_nmos[gm]
  let id_pair = @n.xvco.xm1.nsg13_lv_nmos[ids]
  echo point $k gm_xm1 $&gm_pair id_xm1 $&id_pair

  * outp, outn, and their difference for the correlation
  noise v(sense_p) vhold_p dec 10 1k 100meg
  setplot previous
  wrdata low_{$k}_p.data onoise_spectrum
  noise v(sense_p) vhold_p lin 1 $&oscillation $&oscillation
  wrdata tank_{$k}_p.data onoise_spectrum
  noise v(sense_n) vhold_p dec 10 1k 100meg
  setplot previous
  wrdata low_{$k}_n.data onoise_spectrum
  noise v(sense_n) vhold_p lin 1 $&oscillation $&oscillation
  wrdata tank_{$k}_n.data onoise_spectrum
  noise v(sense_p, sense_n) vhold_p dec 10 1k 100meg
  setplot previous
  wrdata low_{$k}_d.data onoise_spectrum
  noise v(sense_p, sense_n) vhold_p lin 1 $&oscillation $&oscillation
  wrdata tank_{$k}_d.data onoise_spectrum
  destroy all
end
rusage totcputime
.endc
.end
