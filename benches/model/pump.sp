LAPEL model bench: pump currents, detector overlap at lock and reference delay

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd = 1.2
.param vlo = 0.3
.param vhi = {vdd - 0.3}

* fb lag behind ref, set from the static currents before the transient
.param lag = 1n
.param trip = 0.6 shift = 0
.param stage = 0
.csparam half = {vdd/2}
.csparam vlo = {vlo}
.csparam vhi = {vhi}
.csparam vstep = {vdd/2 - vlo}
.csparam supply = {vdd}

vsupply vdd 0 {vdd}
venable en 0 {vdd}
vhold hold 0 0

* bias, with the oscillator and divider inputs as their own diodes
.if (stage <= 1)
xbias_gen en iref ibias_vco ibias_cml vmid vdd 0 bias_gen
xvco_diode ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xcml_diode ibias_cml ibias_cml 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
.nodeset v(xbias_gen.pb)=0.55 v(xbias_gen.o1)=0.46 v(xbias_gen.nm)=0.46 v(xbias_gen.x)=0.3
+ v(xbias_gen.ntail)=0.78 v(xbias_gen.ss)=1.11 v(xbias_gen.st)=0.46
.endif

* static currents, switches from ideal levels and vcp held by the bench
.if (stage == 0)
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
xpump up upb dn dnb iref en hold vmid vcp vdd 0 pump
vcontrol vcp 0 {vdd/2}
.endif

* detector at lock, and the reference path alone
* The reference arrives as in the loop, 0.8 V from 50 ohm. ref_buf's coupling cap settles over
* about 70 ns, so it starts from the charge that repeats every cycle, found by the control below.
.if (stage >= 1)
vreference reference_source 0 pulse(-0.4 0.4 2n 150p 150p 3.85n 8n)
rreference reference_source ref_in 50
xref_buf ref_in ref vdd 0 ref_buf
vfeedback feedback_source 0 pulse(0 {vdd} {2n + lag} 80p 80p 3.92n 8n)
rfeedback feedback_source feedback_in 50
xfeedback fb feedback_in vdd 0 sg13g2_buf_2
xpfd ref fb up upb dn dnb vdd 0 pfd
.ic v(xref_buf.a) = {trip - 0.4 + shift}
.endif
.if (stage == 1)
xpump up upb dn dnb iref en hold vmid vcp vdd 0 pump
vcontrol vcp 0 {vdd/2}
.endif

.control
set num_threads=1
let period = 8e-9
let start = 2e-9
let off = vector(3) * 0
let up_on = vector(3) * 0
let dn_on = vector(3) * 0
let lag_lock = 0
let trip_level = 0
let overlap = vector(2) * 0
let shift_old = 0
let drift_old = 0
let shift_new = 0
let drift_new = 0
let shift_next = 0
let delay = vector(4) * 0
let k = 0

* both off, up on, dn on, at vlo, vmid and vhi
dc vcontrol $&vlo $&vhi $&vstep
let off = i(vcontrol)
alter vup dc = supply
alter vupb dc = 0
dc vcontrol $&vlo $&vhi $&vstep
let up_on = i(vcontrol)
alter vup dc = 0
alter vupb dc = supply
alter vdn dc = supply
alter vdnb dc = 0
dc vcontrol $&vlo $&vhi $&vstep
let dn_on = i(vcontrol)
let pump_up = up_on - off
let pump_down = off - dn_on
let bleed = off[1]
let x = pump_up[0]
echo pump_up_lo_a = $&x
let x = pump_up[1]
echo pump_up_a = $&x
let x = pump_up[2]
echo pump_up_hi_a = $&x
let x = pump_down[0]
echo pump_down_lo_a = $&x
let x = pump_down[1]
echo pump_down_a = $&x
let x = pump_down[2]
echo pump_down_hi_a = $&x
echo pump_bleed_a = $&bleed

* fb lag that balances the bleed at lock, and ref_buf's trip point
* The bleed sinks current, so at lock the up pulse outlasts dn by the bleed's share of the period.
let lag_lock = -bleed / pump_up[1] * period
echo lock_lag_s = $&lag_lock
alterparam lag = $&lag_lock
alterparam stage = 1
reset
op
let trip_level = v(xref_buf.a)
echo ref_trip_v = $&trip_level
alterparam trip = $&trip_level
reset

* overlap over cycles 3 and 4, with room for a lag of up to 3.7 ns in cycle 4
tran 5p 40n 0 10p
let k = 0
while k < 2
  let t_from = start + (k + 2.5) * period
  meas tran t_dn_rise when v(dn)=$&half rise=1 from=$&t_from
  meas tran t_dn_fall when v(dn)=$&half fall=1 from=$&t_dn_rise
  meas tran t_up_fall when v(up)=$&half fall=1 from=$&t_dn_rise
  let overlap[k] = (t_up_fall lt t_dn_fall) * t_up_fall + (t_up_fall ge t_dn_fall) * t_dn_fall - t_dn_rise
  let k = k + 1
end
let x = mean(overlap)
echo pfd_reset_s = $&x
let x = vecmax(overlap) - vecmin(overlap)
echo overlap_spread_s = $&x

* coupling cap charge that repeats every cycle, by the secant method on one-cycle runs of the
* reference path alone; the first step assumes the 70 ns settling seen from a plain start
alterparam stage = 2
let k = 0
while k < 4
  alterparam shift = $&shift_new
  reset
  tran 10p 10n 0 20p
  let vcap = v(ref_in) - v(xref_buf.a)
  meas tran cap_start find vcap at=1.9e-9
  meas tran cap_end find vcap at=9.9e-9
  let drift_new = cap_end - cap_start
  if k = 0
    let shift_next = shift_new - 9 * drift_new
  else
    let shift_next = shift_new - drift_new * (shift_new - shift_old) / (drift_new - drift_old)
  end
  echo coupling_shift $&shift_new drift $&drift_new
  let shift_old = shift_new
  let drift_old = drift_new
  let shift_new = shift_next
  let k = k + 1
end

* reference delay over cycles 2 to 5 from that charge
alterparam shift = $&shift_new
reset
tran 10p 44n 0 20p
let k = 0
while k < 4
  let t_from = start + (k + 1.5) * period
  meas tran t_in when v(ref_in)=0 rise=1 from=$&t_from
  meas tran t_ref when v(ref)=$&half rise=1 from=$&t_from
  let delay[k] = t_ref - t_in
  let k = k + 1
end
let x = mean(delay)
echo reference_delay_s = $&x
let x = vecmax(delay) - vecmin(delay)
echo delay_spread_s = $&x
rusage totcputime
.endc

.end
