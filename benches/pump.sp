LAPEL pump bench: currents over the control window, icp*r1 and the locked reference spur

.param vdd=1.2
.param dfb=1.1n
.param atrip=0.6
.param dc_sweeps=1
.param vco_on=0 vtune={vdd/2} tank_cm=0
.csparam supply={vdd}
.csparam vhi={vdd-0.3}
.csparam vstep={vdd/2-0.3}
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/bias_gen.sp
.include ../circuits/pump.sp
.include ../circuits/pfd.sp
.include ../circuits/ref_buf.sp
.include ../circuits/loop_filter.sp
.include ../circuits/vco.sp
.include ../circuits/vco_buf.sp
.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
vhold hold 0 0

* static currents, vcp held by the bench
* The dc sweeps read only this copy and the reference buffer's input, and the copy meets the rest
* at ideal sources alone. The first reset sets dc_sweeps to 0, which swaps the copy for the locked
* loop and the oscillator.
.if (dc_sweeps == 1)
xbs en ips ivs ics vmids vdd 0 bias_gen
xlvs ivs ivs 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xlcs ics ics 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
* oscillator and cml divider bias inputs, as diodes of their own size
vsupn supn 0 {vdd}
vsup sup 0 0
vsdnn sdnn 0 {vdd}
vsdn sdn 0 0
xkup ups supn vdd 0 sg13g2_inv_1
xkupb upbs sup vdd 0 sg13g2_inv_1
xkdn dns sdnn vdd 0 sg13g2_inv_1
xkdnb dnbs sdn vdd 0 sg13g2_inv_1
xps ups upbs dns dnbs ips en hold vmids vcps vdd 0 pump
vvcp vcps 0 {vdd/2}

* r1 copy, same segments as the filter
vr1 r1t 0 0.5
xr1a r1t r1a 0 rppd w=2u l=7.47u
xr1b r1a r1b 0 rppd w=2u l=7.47u
xr1c r1b r1c 0 rppd w=2u l=7.47u
xr1d r1c r1d 0 rppd w=2u l=7.47u
xr1e r1d r1e 0 rppd w=2u l=7.47u
xr1f r1e r1f 0 rppd w=2u l=7.47u
xr1g r1f r1g 0 rppd w=2u l=7.47u
xr1h r1g r1h 0 rppd w=2u l=7.47u
xr1i r1h r1i 0 rppd w=2u l=7.47u
xr1j r1i r1j 0 rppd w=2u l=7.47u
xr1k r1j 0 0 rppd w=2u l=7.47u
.endif

* locked detector, pump and filter
vref refsrc 0 pulse(0 {vdd} 2n 80p 80p 3.92n 8n)
rref refsrc ref_in 50
xrb ref_in ref vdd 0 ref_buf
.if (dc_sweeps == 0)
vfb fbsrc 0 pulse(0 {vdd} {2n+dfb} 80p 80p 3.92n 8n)
rfb fbsrc fbin 50
xfbd fb fbin vdd 0 sg13g2_buf_2
xpfd ref fb up upb dn dnb vdd 0 pfd
xbt en ipt ivt ict vmidt vdd 0 bias_gen
xlct ict ict 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
xpt up upb dn dnb ipt en hold vmidt vcp vdd 0 pump
xlf vcp vctrl vdd 0 loop_filter
* oscillator control input: its own c3, and the varactors' mean load while oscillating
* The varactor part is the 0.92 pF that the model bench's control_load run reads at tt (1.92 pF in
* all) less c3. A fixed cap stands in for it, since a running tank would set the spur run's step.
xc3 vctrl 0 cap_cmim w=25.8u l=25.8u
xvar vctrl 0 cap_cmim w=24.8u l=24.8u

* oscillator gain in band 8, powered only for its own two runs
vddv vddv 0 {vco_on*vdd}
vtune tune 0 {vtune}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 {vdd}
xkb0 band0 b0 vdd 0 sg13g2_buf_1
xkb1 band1 b1 vdd 0 sg13g2_buf_1
xkb2 band2 b2 vdd 0 sg13g2_buf_1
xkb3 band3 b3 vdd 0 sg13g2_buf_1
xvco tune band0 band1 band2 band3 ivt outp outn vddv 0 vco
xvbuf outp outn mmd_p mmd_n clk vddv 0 vco_buf
cmmdp mmd_p 0 10f
cmmdn mmd_n 0 10f
cclk clk 0 5f

* start the filter at vmid and the input coupling cap near its settled charge, and the tank, once
* powered, from a 10 mV imbalance about its operating common mode
.ic v(vcp)={vdd/2} v(xlf.vz)={vdd/2} v(vctrl)={vdd/2} v(xrb.a)={atrip-vdd/2}
.ic v(outp)={vco_on*(tank_cm + 5m)} v(outn)={vco_on*(tank_cm - 5m)}
.endif

.options method=trap
.control
set num_threads=1
let half = supply/2
set half = $&half

* pump currents with vcp at 0.3 V, vmid and vdd - 0.3 V, switches off, up on, dn on
dc vvcp 0.3 $&vhi $&vstep
let q = i(vvcp)
let q0 = q[0]
let q1 = q[1]
let q2 = q[2]
set n0 = $&q0
set n1 = $&q1
set n2 = $&q2
let r1 = -0.5/i(vr1)[1]
set r1 = $&r1
let tr = v(xrb.a)[1]
set trip = $&tr

alter vsupn dc=0
alter vsup dc=$&supply
dc vvcp 0.3 $&vhi $&vstep
let q = i(vvcp)
let q0 = q[0]
let q1 = q[1]
let q2 = q[2]
set u0 = $&q0
set u1 = $&q1
set u2 = $&q2

alter vsupn dc=$&supply
alter vsup dc=0
alter vsdnn dc=0
alter vsdn dc=$&supply
dc vvcp 0.3 $&vhi $&vstep
let q = i(vvcp)
let q0 = q[0]
let q1 = q[1]
let q2 = q[2]
set d0 = $&q0
set d1 = $&q1
set d2 = $&q2
alter vsdnn dc=$&supply
alter vsdn dc=0

let i_up_ua_lo = 1e6*($u0 - $n0)
let i_up_ua_mid = 1e6*($u1 - $n1)
let i_up_ua_hi = 1e6*($u2 - $n2)
let i_dn_ua_lo = 1e6*($n0 - $d0)
let i_dn_ua_mid = 1e6*($n1 - $d1)
let i_dn_ua_hi = 1e6*($n2 - $d2)
let m0 = 200*abs(i_up_ua_lo - i_dn_ua_lo)/(i_up_ua_lo + i_dn_ua_lo)
let m1 = 200*abs(i_up_ua_mid - i_dn_ua_mid)/(i_up_ua_mid + i_dn_ua_mid)
let m2 = 200*abs(i_up_ua_hi - i_dn_ua_hi)/(i_up_ua_hi + i_dn_ua_hi)
let mismatch_pct = m0
if m1 > mismatch_pct
  let mismatch_pct = m1
end
if m2 > mismatch_pct
  let mismatch_pct = m2
end
let bleed_ua = -1e6*$n1
let icp_ua = (i_up_ua_mid + i_dn_ua_mid)/2
let icp_r1_v = 1e-6*icp_ua*$r1
print i_up_ua_lo i_up_ua_mid i_up_ua_hi
print i_dn_ua_lo i_dn_ua_mid i_dn_ua_hi
print mismatch_pct bleed_ua icp_r1_v
set iup = $&i_up_ua_mid
set ibl = $&bleed_ua

* first locked run, fb phase from the bleed share of the period plus the input path skew
alterparam atrip=$trip
let dguess = 8e-9*$ibl/$iup + 0.1e-9
set dguess = $&dguess
alterparam dfb=$dguess
alterparam dc_sweeps=0
reset
tran 40p 160n
meas tran va1 avg v(xlf.vz) from=80n to=112n
meas tran va2 avg v(xlf.vz) from=128n to=160n
* 82.3 pF is the filter's nominal total capacitance
let inet = 82.3e-12*(va2 - va1)/48e-9
let dnext = $dguess - 8e-9*inet/(1e-6*$iup)
meas tran tsrc1 when v(refsrc)=$half rise=10
meas tran tsrc2 when v(fbsrc)=$half rise=10
let dfb1 = tsrc2 - tsrc1
print dfb1 inet dnext

* second run at the corrected phase gives the figures
alterparam dfb=$&dnext
reset
tran 20p 288n
meas tran vb1 avg v(xlf.vz) from=128n to=160n
meas tran vb2 avg v(xlf.vz) from=256n to=288n
meas tran tref when v(ref)=$half rise=30
meas tran tfb when v(fb)=$half rise=30
meas tran tupr when v(up)=$half rise=30
meas tran tupf when v(up)=$half fall=30
meas tran tdnr when v(dn)=$half rise=30
meas tran tdnf when v(dn)=$half fall=30
let q_net_fc = 1e15*82.3e-12*(vb2 - vb1)/128e-9*8e-9
let offset_ps = 1e12*(tfb - tref) - 1e3*q_net_fc/$iup
let up_width_ps = 1e12*(tupf - tupr)
let dn_width_ps = 1e12*(tdnf - tdnr)
print q_net_fc offset_ps up_width_ps dn_width_ps

* ripple of vctrl at 125 MHz over 16 cycles, line removed
linearize v(vctrl)
let w = (time ge 160n) and (time lt 288n)
let n = mean(w)
let tm = mean(w*time)/n
let vm = mean(w*v(vctrl))/n
let slope = mean(w*(time - tm)*(v(vctrl) - vm))/mean(w*(time - tm)*(time - tm))
let r = v(vctrl) - vm - slope*(time - tm)
let c1 = 2*mean(w*r*cos(2*pi*125e6*time))/n
let s1 = 2*mean(w*r*sin(2*pi*125e6*time))/n
let a1_uv = 1e6*sqrt(c1*c1 + s1*s1)
print a1_uv
set a1 = $&a1_uv

* oscillator gain from vmid - 50 mV and vmid + 50 mV
let vtlo = supply/2 - 0.05
alterparam vco_on=1
alterparam vtune=$&vtlo
reset
op
let common = (v(outp) + v(outn))/2
set tank = $&common
alterparam tank_cm=$tank
reset
tran 5p 6n
let vdiff = v(outp) - v(outn)
meas tran tlo trig vdiff val=0 rise=1 td=4n targ vdiff val=0 rise=6 td=4n
let flo = 5/tlo
set flo = $&flo
let vthi = supply/2 + 0.05
alterparam vtune=$&vthi
reset
tran 5p 6n
let vdiff = v(outp) - v(outn)
meas tran thi trig vdiff val=0 rise=1 td=4n targ vdiff val=0 rise=6 td=4n
let kvco_mhz_v = 1e-6*(5/thi - $flo)/0.1
let f_ghz = 1e-9*(5/thi + $flo)/2
let kvco_source = 1
let ref_spur_dbc = 20*log10(1e6*kvco_mhz_v*1e-6*$a1/(2*125e6))
print f_ghz kvco_mhz_v kvco_source ref_spur_dbc
.endc

.end
