dcc_div2 with det high, then low, then high again

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/dcc_buf.sp
.include ../../circuits/dcc_div2.sp
.include ../../circuits/dcc_mux2.sp
.csparam vhalf={vdd/2}

* word clock with 60 ps edges, det low from 6 ns to 12 ns
vdd vdd 0 pwl(0 0 0.5n {vdd})
vclk clk_in 0 pulse(0 {vdd} 1n 60p 60p 565p 1.25n)
vdet det 0 pwl(0 0 0.5n {vdd} 6n {vdd} 6.05n 0 12n 0 12.05n {vdd})
vdetb detb 0 pwl(0 0 6n 0 6.05n {vdd} 12n {vdd} 12.05n 0)

* divider behind the input buffer, each output loaded by its mux0 as in the restorer
xbin clk_in ck vdd 0 dcc_buf
xdiv ck det ref refb vdd 0 dcc_div2
xm0 ref 0 det detb detb det l0 vdd 0 dcc_mux2
xm0r refb 0 det detb detb det r0 vdd 0 dcc_mux2

.options method=trap
.tran 2p 17n

.control
set num_threads=1
run

* refb rises one input period after ref, and ref is high for one input period
let t_ref = -1
let t_refb = -1
let t_fall = -1
let t_ck = -1
let t_ck2 = -1
meas tran t_ref when v(ref)=vhalf rise=2
meas tran t_refb when v(refb)=vhalf rise=1 from=$&t_ref
meas tran t_fall when v(ref)=vhalf fall=1 from=$&t_ref
meas tran t_ck when v(ck)=vhalf rise=1 from=$&t_ref
meas tran t_ck2 when v(ck)=vhalf rise=2 from=$&t_ref
let skew_ps = (t_refb - t_ref) / 1p
let high_ps = (t_fall - t_ref) / 1p
let period_ps = (t_ck2 - t_ck) / 1p
echo "refb_after_ref_ps $&skew_ps ref_high_ps $&high_ps input_period_ps $&period_ps"

* both outputs low from 0.3 ns after det falls until det rises
meas tran ref_max max v(ref) from=6.3n to=12n
meas tran refb_max max v(refb) from=6.3n to=12n
echo "while det is low: ref_max_v $&ref_max refb_max_v $&refb_max"

* both outputs toggle again once det is high
let t_back = -1
let t_backb = -1
meas tran t_back when v(ref)=vhalf rise=1 from=12n
meas tran t_backb when v(refb)=vhalf rise=1 from=12n
echo "after det rises: ref_rise_s $&t_back refb_rise_s $&t_backb"
.endc
.end
