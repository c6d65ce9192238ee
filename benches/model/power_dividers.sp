LAPEL supply power of the dividers at ratio 25 from 3.2 GHz, and of the lane and word stages

.include $ROOT/circuits/mmd.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd = 1.2
.param fin = 3.2e9
.csparam supply = {vdd}
.csparam half = {vdd/2}
.csparam tin = {1/fin}

* supplies
vmmd vdd_mmd 0 {vdd}
vlane vdd_lane 0 {vdd}
vaux vdd_aux 0 {vdd}

* bias
xbias_gen vdd_aux iref ibias_vco ibias_cml vmid vdd_aux 0 bias_gen
xpump_input iref iref 0 0 sg13_lv_nmos w=5u l=1u ng=5
xvco_input ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=0.5u ng=2

* oscillator buffer outputs: cml pair at 0.85 V common mode, 250 mV a side from 50 ohm, and
* a rail-to-rail clock with 50 ps edges
vclkp clkp_source 0 sin(0.85 0.25 {fin} 0 0 0)
vclkn clkn_source 0 sin(0.85 -0.25 {fin} 0 0 0)
rclkp clkp_source mmd_p 50
rclkn clkn_source mmd_n 50
vclk clk_source 0 pulse(0 {vdd} 0 50p 50p {0.5/fin - 50p} {1/fin})
rclk clk_source clk 50

* divider at ratio 25, with the detector, modulator clock and route on div_out
vp0 p0 0 {vdd}
vp1 p1 0 0
vp2 p2 0 0
vp3 p3 0 {vdd}
xmmd mmd_p mmd_n ibias_cml p0 p1 p2 p3 div_out vdd_mmd 0 mmd
xdetector_input fb div_out vdd_aux 0 sg13g2_inv_2
xmodulator_clock modulator_clock div_out vdd_aux 0 sg13g2_buf_1
croute div_out 0 10f

* lane and word dividers, loaded by the serializers and the spine
xdiv_lane clk lane laneb vdd_lane 0 div2_tspc
xdiv_word lane word wordb vdd_lane 0 div2_tspc
clane lane 0 50f
claneb laneb 0 50f
cword word 0 100f
cwordb wordb 0 100f

* gmin stepping fails on the floating tspc nodes before source stepping succeeds
.options method=trap gminsteps=0
.control
set num_threads=1

* the first whole div_out cycle, and six word cycles
tran 5p 15n 0 5p
meas tran divider_start when v(div_out)=half rise=1
meas tran divider_stop when v(div_out)=half rise=2
meas tran word_start when v(word)=half rise=3
meas tran word_stop when v(word)=half rise=9
let divider_count = (divider_stop - divider_start) / tin
let word_count = (word_stop - word_start) / tin
echo "divider_count = $&divider_count"
echo "word_count = $&word_count"

meas tran current_mmd avg i(vmmd) from=divider_start to=divider_stop
meas tran current_lane avg i(vlane) from=word_start to=word_stop
let power_mmd_w = -supply * current_mmd
let power_lane_word_w = -supply * current_lane
let power_dividers_w = power_mmd_w + power_lane_word_w
echo "power_mmd_w = $&power_mmd_w"
echo "power_lane_word_w = $&power_lane_word_w"
echo "power_dividers_w = $&power_dividers_w"
.endc

.end
