LAPEL model bench: oscillator edge to div_out at ratio 16

.include $ROOT/circuits/mmd.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd = 1.2
.param band = 7
.param tank_cm = 0.55
.param band3 = {floor(band/8)}
.param band2 = {floor(band/4) - 2*floor(band/8)}
.param band1 = {floor(band/2) - 2*floor(band/4)}
.param band0 = {band - 2*floor(band/2)}
.csparam half = {vdd/2}

vsupply vdd 0 {vdd}
venable en 0 {vdd}
vband0 band0_source 0 {band0*vdd}
rband0 band0_source band0 1k
vband1 band1_source 0 {band1*vdd}
rband1 band1_source band1 1k
vband2 band2_source 0 {band2*vdd}
rband2 band2_source band2 1k
vband3 band3_source 0 {band3*vdd}
rband3 band3_source band3 1k

* oscillator at vmid behind the filter, the pump's node held by the bench
vcontrol vcp 0 {vdd/2}
xbias_gen en iref ibias_vco ibias_cml vmid vdd 0 bias_gen
xiref_diode iref iref 0 0 sg13_lv_nmos w=5u l=1u ng=5
xloop_filter vcp vctrl vdd 0 loop_filter
xvco vctrl band0 band1 band2 band3 ibias_vco outp outn vdd 0 vco
xvco_buf outp outn mmd_p mmd_n clk vdd 0 vco_buf

* divider at ratio 16, into the detector's fb input
xmmd mmd_p mmd_n ibias_cml 0 0 0 0 div_out vdd 0 mmd
xpfd 0 div_out up upb dn dnb vdd 0 pfd

* lane and word clocks, with their loads
xdiv_lane clk lane laneb vdd 0 div2_tspc
xdiv_word lane word wordb vdd 0 div2_tspc
clane lane 0 50f
cword word 0 100f

.ic v(outp)={tank_cm + 5m} v(outn)={tank_cm - 5m}
.nodeset v(xbias_gen.pb)=0.55 v(xbias_gen.o1)=0.46 v(xbias_gen.nm)=0.46 v(xbias_gen.x)=0.3
+ v(xbias_gen.ntail)=0.78 v(xbias_gen.ss)=1.11 v(xbias_gen.st)=0.46

.control
set num_threads=1
let out = vector(2) * 0
let tank_edge = vector(2) * 0
let k = 0
tran 5p 19n 0 6.25p
let tank = v(outp) - v(outn)
let buffered = v(mmd_p) - v(mmd_n)
let first_stage = v(xmmd.xcell1.q_p) - v(xmmd.xcell1.q_n)

* div_out edges 2 and 3, each traced back through the cells to the tank edge that caused it
while k < 2
  let edge = k + 2
  meas tran t_out when v(div_out)=$&half rise=$&edge
  meas tran t_cell3 when v(xmmd.out3)=$&half rise=last to=$&t_out
  meas tran t_cell2 when v(xmmd.out2)=$&half rise=last to=$&t_cell3
  meas tran t_cell1 when v(xmmd.out1)=$&half rise=last to=$&t_cell2
  meas tran t_first when first_stage=0 rise=last to=$&t_cell1
  meas tran t_buffered when buffered=0 rise=last to=$&t_first
  meas tran t_tank when tank=0 rise=last to=$&t_buffered
  let out[k] = t_out
  let tank_edge[k] = t_tank
  let k = k + 1
end
let delay = out - tank_edge
let x = mean(delay)
echo divider_delay_s = $&x
let x = vecmax(delay) - vecmin(delay)
echo delay_spread_s = $&x

* tank cycles between the two edges
let t_after = tank_edge[0] + 10e-12
meas tran t_sixteenth when tank=0 rise=16 from=$&t_after
let x = (out[1] - out[0]) / ((t_sixteenth - tank_edge[0]) / 16)
echo divider_ratio = $&x
rusage totcputime
.endc

.end
