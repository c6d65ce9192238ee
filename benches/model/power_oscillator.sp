LAPEL supply power of vco and vco_buf, behind the loop filter and loaded by the dividers

.include $ROOT/circuits/mmd.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd = 1.2
.param band = 8
.param vctrl_set = 0.6
.param window_start = 4n
.csparam window_start = {window_start}
.csparam supply = {vdd}

* band bits
.param band3 = {floor(band/8)}
.param band2 = {floor(band/4) - 2*floor(band/8)}
.param band1 = {floor(band/2) - 2*floor(band/4)}
.param band0 = {band - 2*floor(band/2)}

* supplies
vvco vdd_vco 0 {vdd}
vvco_buf vdd_vco_buf 0 {vdd}
vaux vdd_aux 0 {vdd}

* bias, the pump's input diode on iref
xbias_gen vdd_aux iref ibias_vco ibias_cml vmid vdd_aux 0 bias_gen
xpump_input iref iref 0 0 sg13_lv_nmos w=5u l=1u ng=5

* control through the filter, vcp held
vcp vcp 0 {vctrl_set}
xloop_filter vcp vctrl vdd_aux 0 loop_filter

* band bits through the logic's output impedance
vband0 band0_source 0 {band0*vdd}
rband0 band0_source band0 1k
vband1 band1_source 0 {band1*vdd}
rband1 band1_source band1 1k
vband2 band2_source 0 {band2*vdd}
rband2 band2_source band2 1k
vband3 band3_source 0 {band3*vdd}
rband3 band3_source band3 1k

xvco vctrl band0 band1 band2 band3 ibias_vco outp outn vdd_vco 0 vco
xvco_buf outp outn mmd_p mmd_n clk vdd_vco_buf 0 vco_buf

* divider at ratio 25, with the detector, modulator clock and route on div_out
vp0 p0 0 {vdd}
vp1 p1 0 0
vp2 p2 0 0
vp3 p3 0 {vdd}
xmmd mmd_p mmd_n ibias_cml p0 p1 p2 p3 div_out vdd_aux 0 mmd
xdetector_input fb div_out vdd_aux 0 sg13g2_inv_2
xmodulator_clock modulator_clock div_out vdd_aux 0 sg13g2_buf_1
croute div_out 0 10f

* lane and word dividers with their loads
xdiv_lane clk lane laneb vdd_aux 0 div2_tspc
xdiv_word lane word wordb vdd_aux 0 div2_tspc
clane lane 0 50f
claneb laneb 0 50f
cword word 0 100f
cwordb wordb 0 100f

* start-up kick of 10 fC across the tank
ikick outn outp pulse(0 1m 10p 5p 5p 10p 1)

* gmin stepping fails on the floating tspc nodes and costs about 10 s before source stepping
* finds the same point, so it is skipped
.options method=trap gminsteps=0
.control
set num_threads=1

* four tank cycles from window_start
tran 5p 6n 0 5p
let vd = v(outp) - v(outn)
meas tran window_open when vd=0 rise=1 td=window_start
meas tran window_close when vd=0 rise=5 td=window_start
meas tran vd_max max vd from=window_open to=window_close
meas tran vd_min min vd from=window_open to=window_close
let frequency_hz = 4 / (window_close - window_open)
let amplitude_v = (vd_max - vd_min) / 4
echo "frequency_hz = $&frequency_hz"
echo "amplitude_v = $&amplitude_v"

meas tran current_vco avg i(vvco) from=window_open to=window_close
meas tran current_vco_buf avg i(vvco_buf) from=window_open to=window_close
let power_vco_w = -supply * current_vco
let power_vco_buf_w = -supply * current_vco_buf
echo "power_vco_w = $&power_vco_w"
echo "power_vco_buf_w = $&power_vco_buf_w"
.endc

.end
