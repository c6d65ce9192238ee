LAPEL oscillator impulse sensitivity: charge kicks into outp at one band and control voltage
.param vdd=1.2
.param band=7 vcontrol=0.6 tstop=20n record_start=0 tank_cm={vdd} imbalance=10m
.param band3={floor(band/8)}
.param band2={floor(band/4) - 2*floor(band/8)}
.param band1={floor(band/2) - 2*floor(band/4)}
.param band0={band - 2*floor(band/2)}
.csparam tstop={tstop}
.csparam record_start={record_start}

* supplies
vdd_vco vdd_vco 0 {vdd}
vdd_buf vdd_buf 0 {vdd}
vdd_aux vdd_aux 0 {vdd}

* bias
xbias vdd_aux iref_pump ibias_vco ibias_cml vmid_bias vdd_aux 0 bias_gen
xiref_load iref_pump iref_pump 0 0 sg13_lv_nmos w=5u l=1u ng=5    ; the pump's input diode

* control, the pump's node held by the bench
vcp vcp 0 {vcontrol}
xfilter vcp vctrl vdd_aux 0 loop_filter

* band bits, through the logic's output impedance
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

* next stages, as in the oscillator bench
xdiv mmd_p mmd_n ibias_cml 0 0 modout div_clk vdd_aux 0 div23_cml
cdiv_clk div_clk 0 20f
xlane clk lane laneb vdd_aux 0 div2_tspc
clane lane 0 60f

* kicks
* The script writes the kick source, a current from ground into outp, into kicks.sp.
.include kicks.sp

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

* start-up from a 10 mV imbalance about the tank's operating common mode
.ic v(outp)={tank_cm + imbalance/2} v(outn)={tank_cm - imbalance/2}

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let common = (v(outp) + v(outn)) / 2
set tank = $&common
echo tank_cm_v = $tank
alterparam tank_cm = $tank
reset

* held at the 5 ps maximum step away from the kicks, as in the oscillator bench
tran 5p $&tstop $&record_start 5p
wrdata tank.data v(outp) v(outn) v(vctrl) v(xvco.ctap) v(xvco.wp) v(xvco.wn)
+ v(xvco.sw0p) v(xvco.sw0n) v(xvco.sw1p) v(xvco.sw1n) v(xvco.sw2p) v(xvco.sw2n) v(xvco.sw3p) v(xvco.sw3n)
+ v(xbuf.cg_p) v(xbuf.cg_n) v(xbuf.ci) v(xbuf.di) i(vdd_vco)
rusage totcputime
.endc
.end
