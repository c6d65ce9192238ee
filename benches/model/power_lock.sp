LAPEL supply power of bias_gen, ref_buf, pfd and pump in lock

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd = 1.2
.param trip = 0.6
.param feedback_shift = 0
.csparam half = {vdd/2}
.csparam supply = {vdd}

* supplies
vbias_gen vdd_bias_gen 0 {vdd}
vref_buf vdd_ref_buf 0 {vdd}
vpfd vdd_pfd 0 {vdd}
vpump vdd_pump 0 {vdd}
vaux vdd_aux 0 {vdd}
venable en 0 {vdd}
vhold hold 0 0

* reference, 1 V from 50 ohm
vreference reference_source 0 pulse(0 1 2n 80p 80p 3.92n 8n)
rreference reference_source ref_in 50
xref_buf ref_in ref vdd_ref_buf 0 ref_buf

* divider output, through a kit buffer
vfeedback feedback_source 0 pulse(0 {vdd} {2n + feedback_shift} 80p 80p 3.92n 8n)
rfeedback feedback_source feedback_in 50
xfeedback div_out feedback_in vdd_aux 0 sg13g2_buf_2

* detector, pump and filter
xpfd ref div_out up upb dn dnb vdd_pfd 0 pfd
xbias_gen en iref_source ibias_vco ibias_cml vmid vdd_bias_gen 0 bias_gen
viref iref_source iref 0
xpump up upb dn dnb iref en hold vmid vcp vdd_pump 0 pump
xloop_filter vcp vctrl vdd_aux 0 loop_filter

* oscillator tail and cml divider bias inputs
xvco_input ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xcml_input ibias_cml ibias_cml 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* the coupling cap starts at its settled charge, so the input swings about the trip point
.ic v(vcp)={vdd/2} v(xloop_filter.vz)={vdd/2} v(vctrl)={vdd/2} v(xref_buf.a)={trip - 0.5}

.options method=trap
.control
set num_threads=1

op
let input_trip = v(xref_buf.a)
let iref_ua = 1e6 * i(viref)
echo "input_trip_v = $&input_trip"
echo "iref_ua = $&iref_ua"
alterparam trip = $&input_trip
reset

* feedback shifted so that both edges reach the detector together
tran 20p 28n
meas tran ref_edge when v(ref)=half rise=3
meas tran feedback_edge when v(div_out)=half rise=3
let shift = ref_edge - feedback_edge
echo "feedback_shift_s = $&shift"
alterparam feedback_shift = $&shift
reset

tran 10p 38n
meas tran window_start when v(ref)=half rise=3
meas tran window_stop when v(ref)=half rise=5
meas tran up_rise when v(up)=half rise=4
meas tran up_fall when v(up)=half fall=4
meas tran dn_rise when v(dn)=half rise=4
meas tran dn_fall when v(dn)=half fall=4
let up_width_ps = 1e12 * (up_fall - up_rise)
let dn_width_ps = 1e12 * (dn_fall - dn_rise)
echo "up_width_ps = $&up_width_ps"
echo "dn_width_ps = $&dn_width_ps"

meas tran current_bias_gen avg i(vbias_gen) from=window_start to=window_stop
meas tran current_ref_buf avg i(vref_buf) from=window_start to=window_stop
meas tran current_pfd avg i(vpfd) from=window_start to=window_stop
meas tran current_pump avg i(vpump) from=window_start to=window_stop
let power_bias_gen_w = -supply * current_bias_gen
let power_ref_buf_w = -supply * current_ref_buf
let power_pfd_w = -supply * current_pfd
let power_pump_w = -supply * current_pump
echo "power_bias_gen_w = $&power_bias_gen_w"
echo "power_ref_buf_w = $&power_ref_buf_w"
echo "power_pfd_w = $&power_pfd_w"
echo "power_pump_w = $&power_pump_w"
.endc

.end
