LAPEL supply power of the duty-cycle restorer, detecting or generating

.include $ROOT/circuits/dcc_cdl.sp
.include $ROOT/circuits/dcc_restorer.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd = 1.2
.param generating = 0
.param window_start = 5.5n window_stop = 10.5n
.csparam window_start = {window_start}
.csparam window_stop = {window_stop}
.csparam generating = {generating}
.csparam supply = {vdd}
.csparam half = {vdd/2}

* supplies ramped from 0 V, so that the operating point is the unpowered circuit
vddi vddi 0 pwl(0 0 0.5n {vdd})
vddl vddl 0 pwl(0 0 0.5n {vdd})

* word clock at 50 % from 50 ohm and 100 um of route, as in benches/duty/duty.sp
.param word_period = 1.25n word_edge = 60p
.param word_shape = {word_edge*2*3.141592653589793/(1.386*word_period)}
bword word_source 0 v={vdd/2}*(1+tanh(sin(2*pi*time/{word_period}-pi/2)/{word_shape}))
rword word_source clk_in 50
cword clk_in 0 20f

* controls
* Detection is the trim state, with every coarse group on and REF through tap 0. Generation is
* code 8 at P = 55 and trim 0 (D = 28 fine steps, tap 7, no fine load), with the output enabled.
.param det = {1 - generating} en2 = {1 - generating} en3 = {1 - generating}
.param quarter0 = {1 - generating} quarter1 = {generating} select0 = {1 - generating} select3 = {generating}
.param output_enable = {generating}
vdet det 0 {det*vdd}
vdetb detb 0 {(1-det)*vdd}
ven0 en0 0 {vdd}
ven0b en0b 0 0
ven1 en1 0 {vdd}
ven1b en1b 0 0
ven2 en2 0 {en2*vdd}
ven2b en2b 0 {(1-en2)*vdd}
ven3 en3 0 {en3*vdd}
ven3b en3b 0 {(1-en3)*vdd}
vq0 q0 0 {quarter0*vdd}
vq0b q0b 0 {(1-quarter0)*vdd}
vq1 q1 0 {quarter1*vdd}
vq1b q1b 0 {(1-quarter1)*vdd}
vq2 q2 0 0
vq2b q2b 0 {vdd}
vq3 q3 0 0
vq3b q3b 0 {vdd}
vm0 m0 0 {select0*vdd}
vm0b m0b 0 {(1-select0)*vdd}
vm1 m1 0 0
vm1b m1b 0 {vdd}
vm2 m2 0 0
vm2b m2b 0 {vdd}
vm3 m3 0 {select3*vdd}
vm3b m3b 0 {(1-select3)*vdd}
vf0 f0 0 0
vf0b f0b 0 {vdd}
vf1 f1 0 0
vf1b f1b 0 {vdd}
vf2 f2 0 0
vf2b f2b 0 {vdd}
vh h 0 0
vhb hb 0 {vdd}
vt0 t0 0 0
vt0b t0b 0 {vdd}
vt1 t1 0 0
vt1b t1b 0 {vdd}
voen oen 0 {output_enable*vdd}

* restorer, loaded by a clock buffer, its detector outputs by logic inputs
xdcc clk_in det detb en0 en0b en1 en1b en2 en2b en3 en3b
+ q0 q0b q1 q1b q2 q2b q3 q3b m0 m0b m1 m1b m2 m2b m3 m3b f0 f0b f1 f1b f2 f2b h hb
+ t0 t0b t1 t1b oen cpi0 cpi1 cpi2 cpi3 crs0 crs1 crs2 crs3 fine cal count0 count1 wclk vddi 0 dcc_restorer
xload wclk_buffered wclk vddl 0 sg13g2_buf_4
xlc0 cpi0_n cpi0 vddl 0 sg13g2_inv_1
xlc1 cpi1_n cpi1 vddl 0 sg13g2_inv_1
xlc2 cpi2_n cpi2 vddl 0 sg13g2_inv_1
xlc3 cpi3_n cpi3 vddl 0 sg13g2_inv_1
xlr0 crs0_n crs0 vddl 0 sg13g2_inv_1
xlr1 crs1_n crs1 vddl 0 sg13g2_inv_1
xlr2 crs2_n crs2 vddl 0 sg13g2_inv_1
xlr3 crs3_n crs3 vddl 0 sg13g2_inv_1
xlf fine_n fine vddl 0 sg13g2_inv_1
xlk cal_n cal vddl 0 sg13g2_inv_1
xln0 count0_n count0 vddl 0 sg13g2_inv_1
xln1 count1_n count1 vddl 0 sg13g2_inv_1

.options method=trap
.control
set num_threads=1

* four word cycles, which are two REF cycles while detecting
tran 10p $&window_stop
if generating
  meas tran output_fourth when v(wclk)=half rise=4 td=window_start
  let toggles = output_fourth lt window_stop
else
  meas tran ref_second when v(xdcc.ref)=half rise=2 td=window_start
  let toggles = ref_second lt window_stop
end
echo "toggles = $&toggles"
meas tran current_restorer avg i(vddi) from=window_start to=window_stop
let power_w = -supply * current_restorer
echo "power_w = $&power_w"
.endc

.end
