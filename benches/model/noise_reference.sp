LAPEL timing noise of the reference edge at the detector input

.param vdd = 1.2
.param trip = 0.6
.param held = 0
.param held_level = {vdd/2}
.csparam half = {vdd/2}

vsupply vdd 0 {vdd}

* reference, 1 V from 50 ohm as in benches/ref_buf.sp, and the detector with fb low
vreference reference_source 0 dc 0 ac 1 pulse(0 1 2n 80p 80p 3.92n 8n)
rreference reference_source ref_in 50
xref_buf ref_in ref vdd 0 ref_buf
xpfd ref 0 up upb dn dnb vdd 0 pfd

* hold of ref at its switching level
* The input is ac coupled, so a noiseless integrator puts a dc current into the buffer's input
* node and holds ref at held_level. Its crossover is near 1e-4 rad/s, far below every frequency
* of the noise run.
.if (held == 1)
vlevel level 0 {held_level}
gerror servo 0 ref level 1u
cservo servo 0 1
gleak servo 0 servo 0 1p
ginject 0 xref_buf.a servo 0 1u
.endif

* coupling cap at its settled charge
.ic v(xref_buf.a)={trip - 0.5}

.options method=trap
.control
set num_threads=1

* edge slopes at the buffer input and the detector, third rising edge
op
let input_trip = v(xref_buf.a)
set trip_level = $&input_trip
alterparam trip = $trip_level
reset
tran 2p 20n 0 2p
* slopes over 50 mV either side of each threshold
let input_low = $trip_level - 0.05
let input_high = $trip_level + 0.05
let ref_low = half - 0.05
let ref_high = half + 0.05
meas tran input_start when v(xref_buf.a)=$&input_low rise=3
meas tran input_stop when v(xref_buf.a)=$&input_high rise=3
meas tran ref_start when v(ref)=$&ref_low rise=3
meas tran ref_stop when v(ref)=$&ref_high rise=3
let input_slope_v_s = 0.1 / (input_stop - input_start)
let slope_v_s = 0.1 / (ref_stop - ref_start)
echo "input_trip_v = $trip_level"
echo "input_slope_v_s = $&input_slope_v_s"
echo "slope_v_s = $&slope_v_s"
destroy all

* ref held at vdd/2
alterparam held = 1
reset
op
let level_v = v(ref)
echo "held_level_v = $&level_v"
noise v(ref) vreference dec 10 1k 10g
setplot previous
let output_density = onoise_spectrum * onoise_spectrum
let input_density = inoise_spectrum * inoise_spectrum
print frequency output_density input_density > spectrum.txt
let input_floor = vecmin(input_density)
echo "input_floor_v2_hz = $&input_floor"
.endc

.end
