four dcc_fine cells in a chain, the pulse width at each output and cell c's delays

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.include ../../circuits/dcc_fine.sp

* a 420 ps pulse, or a narrow one with width=150p
.param start=1n edge=60p width=360p
.csparam vhalf={vdd/2}

vdd vdd 0 {vdd}
vin a 0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+edge+width} {vdd} {start+2*edge+width} 0)

* trim 0, no step loads
xa a 0 vdd 0 vdd 0 vdd 0 vdd b vdd 0 dcc_fine
xb b 0 vdd 0 vdd 0 vdd 0 vdd c vdd 0 dcc_fine
xc c 0 vdd 0 vdd 0 vdd 0 vdd d vdd 0 dcc_fine
xd d 0 vdd 0 vdd 0 vdd 0 vdd e vdd 0 dcc_fine

.control
set num_threads=1
tran 2p 4n
meas tran width_b trig v(b) val=$&vhalf rise=1 targ v(b) val=$&vhalf fall=1
meas tran width_c trig v(c) val=$&vhalf rise=1 targ v(c) val=$&vhalf fall=1
meas tran width_d trig v(d) val=$&vhalf rise=1 targ v(d) val=$&vhalf fall=1
meas tran width_e trig v(e) val=$&vhalf rise=1 targ v(e) val=$&vhalf fall=1
meas tran rise_delay trig v(c) val=$&vhalf rise=1 targ v(d) val=$&vhalf rise=1
meas tran fall_delay trig v(c) val=$&vhalf fall=1 targ v(d) val=$&vhalf fall=1
quit
.endc
.end
