LAPEL model bench: oscillator control input load while oscillating

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd = 1.2
.param band = 7
.param tank_cm = 0.55
.param step = 0
.param band3 = {floor(band/8)}
.param band2 = {floor(band/4) - 2*floor(band/8)}
.param band1 = {floor(band/2) - 2*floor(band/4)}
.param band0 = {band - 2*floor(band/2)}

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

* vctrl left to the oscillator's own load from vmid, with a current step into it at 5 ns
icontrol 0 vctrl pwl(0 0 5n 0 5.05n {step})
xbias_gen en iref ibias_vco ibias_cml vmid vdd 0 bias_gen
xiref_diode iref iref 0 0 sg13_lv_nmos w=5u l=1u ng=5
xcml_diode ibias_cml ibias_cml 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
xvco vctrl band0 band1 band2 band3 ibias_vco outp outn vdd 0 vco
xvco_buf outp outn mmd_p mmd_n clk vdd 0 vco_buf
xdiv_lane clk lane laneb vdd 0 div2_tspc
clane lane 0 50f

.ic v(outp)={tank_cm + 5m} v(outn)={tank_cm - 5m} v(vctrl)={vdd/2}
.nodeset v(xbias_gen.pb)=0.55 v(xbias_gen.o1)=0.46 v(xbias_gen.nm)=0.46 v(xbias_gen.x)=0.3
+ v(xbias_gen.ntail)=0.78 v(xbias_gen.ss)=1.11 v(xbias_gen.st)=0.46

.control
set num_threads=1

* The varactors' charge over a cycle depends on the swing, so the load that the loop sees is the
* current step over the change of vctrl's slope, read at the same tank phase 12 cycles apart.
* The run without the step gives the slope of the varactors' start-up charge, which is taken off.
let current = 10e-6
let slope = vector(2) * 0
let k = 0
while k < 2
  let level = k * current
  alterparam step = $&level
  reset
  tran 5p 10.5n 0 5p
  let tank = v(outp) - v(outn)
  meas tran t_open when tank=0 rise=1 td=5.5n
  meas tran t_close when tank=0 rise=13 td=5.5n
  meas tran v_open find v(vctrl) at=$&t_open
  meas tran v_close find v(vctrl) at=$&t_close
  let slope[k] = (v_close - v_open) / (t_close - t_open)
  let k = k + 1
end
let load = current / (slope[1] - slope[0])
echo control_load_f = $&load
let x = slope[0]
echo control_drift_v_s = $&x
rusage totcputime
.endc

.end
