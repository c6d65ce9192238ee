duty-cycle restorer with its sequencer across a retune, word clock and lock from the logic bench's timeline
* case.spice holds the models, the cells, the word clock gates, lock and the case parameters, and
* is written by run.sh
.param vdd=1.2
.include case.spice

.param word_edge=60p pi_value=3.141592653589793
.param shape_a={word_edge*2*pi_value/(1.386*period_a)}
.param shape_b={word_edge*2*pi_value/(1.386*period_b)}
.param seq_period=16n seq_start=0.5n reset_end=2n
.csparam step_max={step_max}
.csparam stop_time={stop_time}

* supplies, ramped so that the operating point is the unpowered circuit
vddi vddi 0 pwl(0 0 0.5n {vdd})
vddl vddl 0 pwl(0 0 0.5n {vdd})

* word clock from the spine, 50 ohm source and 100 um of route
* One clipped sine for each channel's period, as in bench duty. Each is switched by its own gate,
* which run.sh moves only around the middle of that clock's low phase, so a stop or a restart
* leaves no runt.
.func word(t, period, shape) {(1+tanh((sin(2*pi_value*t/period-pi_value/2)-cos(pi_value*input_duty))
+ /(shape*sin(pi_value*input_duty))))}
bword word_src 0 v={vdd/2}*(v(gate_a)*word(time, period_a, shape_a)+v(gate_b)*word(time, period_b, shape_b))
rword word_src clk_in 50
cword clk_in 0 20f

* restorer, loaded by a clock buffer
xdcc clk_in det detb en0 en0b en1 en1b en2 en2b en3 en3b
+ q0 q0b q1 q1b q2 q2b q3 q3b m0 m0b m1 m1b m2 m2b m3 m3b f0 f0b f1 f1b f2 f2b h hb
+ t0 t0b t1 t1b oen cpi0 cpi1 cpi2 cpi3 crs0 crs1 crs2 crs3 fine cal count0 count1 wclk vddi 0 dcc_restorer
xload wclk_buf wclk vddl 0 sg13g2_buf_4

* detector outputs into logic inputs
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

* sequencer clock and reset, lock from case.spice
vseq seq_clk 0 pulse(0 {vdd} {seq_start} 100p 100p {seq_period/2-100p} {seq_period})
vrst rst_n 0 pwl(0 0 {reset_end} 0 {reset_end+100p} {vdd})

* logic, its inputs and outputs
ain [seq_clk rst_n lock cpi3_n cpi2_n cpi1_n cpi0_n crs3_n crs2_n crs1_n crs0_n fine_n cal_n count1_n count0_n]
+ [d_clk d_rst_n d_lock d_cpi3_n d_cpi2_n d_cpi1_n d_cpi0_n d_crs3_n d_crs2_n d_crs1_n d_crs0_n d_fine_n d_cal_n
+ d_count1_n d_count0_n] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

aseq [d_clk d_rst_n d_lock d_cpi3_n d_cpi2_n d_cpi1_n d_cpi0_n d_crs3_n d_crs2_n d_crs1_n d_crs0_n d_fine_n d_cal_n
+ d_count1_n d_count0_n]
+ [d_det d_det_n d_en3 d_en2 d_en1 d_en0 d_en3_n d_en2_n d_en1_n d_en0_n
+ d_q3 d_q2 d_q1 d_q0 d_q3_n d_q2_n d_q1_n d_q0_n d_m3 d_m2 d_m1 d_m0 d_m3_n d_m2_n d_m1_n d_m0_n
+ d_f2 d_f1 d_f0 d_f2_n d_f1_n d_f0_n d_h d_h_n d_t1 d_t0 d_t1_n d_t0_n d_oen_n d_ready d_fail d_done d_finished
+ d_seg1 d_seg0 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_o3 d_o2 d_o1 d_o0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["../retune.vvp"] delay=10p

* each control through a standard-cell inverter, true lines from the inverted outputs
aout [d_det d_det_n d_en3 d_en2 d_en1 d_en0 d_en3_n d_en2_n d_en1_n d_en0_n
+ d_q3 d_q2 d_q1 d_q0 d_q3_n d_q2_n d_q1_n d_q0_n d_m3 d_m2 d_m1 d_m0 d_m3_n d_m2_n d_m1_n d_m0_n
+ d_f2 d_f1 d_f0 d_f2_n d_f1_n d_f0_n d_h d_h_n d_t1 d_t0 d_t1_n d_t0_n d_oen_n]
+ [a_det a_det_n a_en3 a_en2 a_en1 a_en0 a_en3_n a_en2_n a_en1_n a_en0_n
+ a_q3 a_q2 a_q1 a_q0 a_q3_n a_q2_n a_q1_n a_q0_n a_m3 a_m2 a_m1 a_m0 a_m3_n a_m2_n a_m1_n a_m0_n
+ a_f2 a_f1 a_f0 a_f2_n a_f1_n a_f0_n a_h a_h_n a_t1 a_t0 a_t1_n a_t0_n a_oen_n] to_cells
.model to_cells dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

xcdet detb a_det vddl 0 sg13g2_inv_1
xcdetn det a_det_n vddl 0 sg13g2_inv_1
xcen0 en0b a_en0 vddl 0 sg13g2_inv_1
xcen0n en0 a_en0_n vddl 0 sg13g2_inv_1
xcen1 en1b a_en1 vddl 0 sg13g2_inv_1
xcen1n en1 a_en1_n vddl 0 sg13g2_inv_1
xcen2 en2b a_en2 vddl 0 sg13g2_inv_1
xcen2n en2 a_en2_n vddl 0 sg13g2_inv_1
xcen3 en3b a_en3 vddl 0 sg13g2_inv_1
xcen3n en3 a_en3_n vddl 0 sg13g2_inv_1
xcq0 q0b a_q0 vddl 0 sg13g2_inv_1
xcq0n q0 a_q0_n vddl 0 sg13g2_inv_1
xcq1 q1b a_q1 vddl 0 sg13g2_inv_1
xcq1n q1 a_q1_n vddl 0 sg13g2_inv_1
xcq2 q2b a_q2 vddl 0 sg13g2_inv_1
xcq2n q2 a_q2_n vddl 0 sg13g2_inv_1
xcq3 q3b a_q3 vddl 0 sg13g2_inv_1
xcq3n q3 a_q3_n vddl 0 sg13g2_inv_1
xcm0 m0b a_m0 vddl 0 sg13g2_inv_1
xcm0n m0 a_m0_n vddl 0 sg13g2_inv_1
xcm1 m1b a_m1 vddl 0 sg13g2_inv_1
xcm1n m1 a_m1_n vddl 0 sg13g2_inv_1
xcm2 m2b a_m2 vddl 0 sg13g2_inv_1
xcm2n m2 a_m2_n vddl 0 sg13g2_inv_1
xcm3 m3b a_m3 vddl 0 sg13g2_inv_1
xcm3n m3 a_m3_n vddl 0 sg13g2_inv_1
xcf0 f0b a_f0 vddl 0 sg13g2_inv_1
xcf0n f0 a_f0_n vddl 0 sg13g2_inv_1
xcf1 f1b a_f1 vddl 0 sg13g2_inv_1
xcf1n f1 a_f1_n vddl 0 sg13g2_inv_1
xcf2 f2b a_f2 vddl 0 sg13g2_inv_1
xcf2n f2 a_f2_n vddl 0 sg13g2_inv_1
xch hb a_h vddl 0 sg13g2_inv_1
xchn h a_h_n vddl 0 sg13g2_inv_1
xct0 t0b a_t0 vddl 0 sg13g2_inv_1
xct0n t0 a_t0_n vddl 0 sg13g2_inv_1
xct1 t1b a_t1 vddl 0 sg13g2_inv_1
xct1n t1 a_t1_n vddl 0 sg13g2_inv_1
xcoen oen a_oen_n vddl 0 sg13g2_inv_1

* monitors of the logic for the measurements, outside the circuit
amon [d_ready d_fail d_det d_oen_n d_finished d_seg1 d_seg0 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_o3 d_o2 d_o1 d_o0 d_t1 d_t0]
+ [ready_mon fail_mon det_mon oen_n_mon finished_mon seg1 seg0 p5 p4 p3 p2 p1 p0 o3 o2 o1 o0 tr1 tr0] to_monitor
.model to_monitor dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

.options method=trap

.control
set num_threads=1
* An A device makes ngspice drop trtol to 1 and halve the time step, so it is set back here.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(clk_in) v(wclk) v(xdcc.set) v(xdcc.rst) v(lock) v(ready_mon) v(fail_mon) v(det_mon) v(oen_n_mon)
+ v(finished_mon) v(seg1) v(seg0) v(p5) v(p4) v(p3) v(p2) v(p1) v(p0) v(o3) v(o2) v(o1) v(o0) v(tr1) v(tr0)
stop when v(fail_mon) > 0.5
tran $&step_max $&stop_time
wrdata out.txt v(clk_in) v(wclk) v(xdcc.set) v(xdcc.rst) v(lock) v(ready_mon) v(det_mon) v(oen_n_mon) v(fail_mon)
+ v(seg1) v(seg0)
wrdata detect.txt v(p5) v(p4) v(p3) v(p2) v(p1) v(p0) v(o3) v(o2) v(o1) v(o0) v(tr1) v(tr0)

let last = length(time) - 1
let end_time = time[last]
let fail_last = v(fail_mon)[last]
echo "end_s $&end_time"
echo "cal_fail $&fail_last"
rusage traniter tranpoints trantime
.endc
.end
