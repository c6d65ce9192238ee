duty-cycle restorer with its sequencer, one or two input duties and one trim setting
* case.spice holds the models, the cells and the case parameters, and is written by run.sh
.param vdd=1.2
.include case.spice

.param word_period=1.25n word_edge=60p word_start=0.5n
.param pi_value=3.141592653589793
.param word_shape={word_edge*2*pi_value/(1.386*word_period)}
.param duty_swing={second_duty-input_duty}
.param seq_period=16n seq_start=0.5n reset_end=2n
.param settle=4n guard=0.3n
.csparam seq_period={seq_period}
.csparam seq_start={seq_start}
.csparam word_start={word_start}
.csparam settle={settle}
.csparam guard={guard}
.csparam code_count={code_count}
.csparam passes={1+second_pass}
.csparam step_max={step_max}
.csparam stop_max={stop_max}

* supplies, ramped so that the operating point is the unpowered circuit
vddi vddi 0 pwl(0 0 0.5n {vdd})
vddl vddl 0 pwl(0 0 0.5n {vdd})

* word clock from the spine, 50 ohm source and 100 um of route
* The clock is a clipped sine with 60 ps edges rather than a pulse, since each corner of a pulse
* source is a breakpoint that costs the run about a fifth of its time points. Its duty follows
* duty_ctl from the first to the second input duty, and the clipping level moves slowly enough
* that every word cycle keeps exactly one rising and one falling edge.
bword word_src 0 v={vdd/2}*(1+tanh((sin(2*pi*time/{word_period}-pi/2)-cos(pi*({input_duty}+{duty_swing}*v(duty_ctl))))
+ /({word_shape}*sin(pi*({input_duty}+{duty_swing}*v(duty_ctl))))))
rword word_src clk_in 50
cword clk_in 0 20f

* duty swap over about four word cycles
aswap [d_swap] [swap_ramp] to_ramp
.model to_ramp dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=5n t_fall=5n)
rswap swap_ramp duty_ctl 1k
cswap duty_ctl 0 1p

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

* sequencer clock, reset and case settings
vseq seq_clk 0 pulse(0 {vdd} {seq_start} 100p 100p {seq_period/2-100p} {seq_period})
vrst rst_n 0 pwl(0 0 {reset_end} 0 {reset_end+100p} {vdd})
vlock lock 0 {vdd}
vredet redetect 0 0
vtf cfg_tf 0 {trim_force*vdd}
vtv1 cfg_tv1 0 {floor(trim_value/2)*vdd}
vtv0 cfg_tv0 0 {(trim_value-2*floor(trim_value/2))*vdd}
vcf3 cfg_cf3 0 {floor(code_first/8)*vdd}
vcf2 cfg_cf2 0 {(floor(code_first/4)-2*floor(code_first/8))*vdd}
vcf1 cfg_cf1 0 {(floor(code_first/2)-2*floor(code_first/4))*vdd}
vcf0 cfg_cf0 0 {(code_first-2*floor(code_first/2))*vdd}
vcs2 cfg_cs2 0 {floor(code_stride/4)*vdd}
vcs1 cfg_cs1 0 {(floor(code_stride/2)-2*floor(code_stride/4))*vdd}
vcs0 cfg_cs0 0 {(code_stride-2*floor(code_stride/2))*vdd}
vcn2 cfg_cn2 0 {floor(code_count/4)*vdd}
vcn1 cfg_cn1 0 {(floor(code_count/2)-2*floor(code_count/4))*vdd}
vcn0 cfg_cn0 0 {(code_count-2*floor(code_count/2))*vdd}
vsp cfg_sp 0 {second_pass*vdd}

* logic, its inputs and outputs
ain [seq_clk rst_n lock redetect cfg_tf cfg_tv1 cfg_tv0 cfg_cf3 cfg_cf2 cfg_cf1 cfg_cf0 cfg_cs2 cfg_cs1 cfg_cs0
+ cfg_cn2 cfg_cn1 cfg_cn0 cfg_sp cpi3_n cpi2_n cpi1_n cpi0_n crs3_n crs2_n crs1_n crs0_n fine_n cal_n
+ count1_n count0_n]
+ [d_clk d_rst_n d_lock d_redetect d_tf d_tv1 d_tv0 d_cf3 d_cf2 d_cf1 d_cf0 d_cs2 d_cs1 d_cs0
+ d_cn2 d_cn1 d_cn0 d_sp d_cpi3_n d_cpi2_n d_cpi1_n d_cpi0_n d_crs3_n d_crs2_n d_crs1_n d_crs0_n d_fine_n d_cal_n
+ d_count1_n d_count0_n] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

aseq [d_clk d_rst_n d_lock d_redetect d_tf d_tv1 d_tv0 d_cf3 d_cf2 d_cf1 d_cf0 d_cs2 d_cs1 d_cs0
+ d_cn2 d_cn1 d_cn0 d_sp d_cpi3_n d_cpi2_n d_cpi1_n d_cpi0_n d_crs3_n d_crs2_n d_crs1_n d_crs0_n d_fine_n d_cal_n
+ d_count1_n d_count0_n]
+ [d_det d_det_n d_en3 d_en2 d_en1 d_en0 d_en3_n d_en2_n d_en1_n d_en0_n
+ d_q3 d_q2 d_q1 d_q0 d_q3_n d_q2_n d_q1_n d_q0_n d_m3 d_m2 d_m1 d_m0 d_m3_n d_m2_n d_m1_n d_m0_n
+ d_f2 d_f1 d_f0 d_f2_n d_f1_n d_f0_n d_h d_h_n d_t1 d_t0 d_t1_n d_t0_n d_oen_n d_ready d_fail d_swap d_done
+ d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_o3 d_o2 d_o1 d_o0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["../dcc_bench.vvp"] delay=10p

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
amon [d_ready d_fail d_done d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_o3 d_o2 d_o1 d_o0 d_t1 d_t0]
+ [ready_mon fail_mon done_mon p5 p4 p3 p2 p1 p0 o3 o2 o1 o0 tr1 tr0] to_monitor
.model to_monitor dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

.options method=trap

.control
set num_threads=1
* An A device makes ngspice drop trtol to 1 and halve the time step, so it is set back here.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(clk_in) v(wclk) v(xdcc.set) v(xdcc.rst) vddi#branch v(ready_mon) v(fail_mon) v(done_mon)
+ v(p5) v(p4) v(p3) v(p2) v(p1) v(p0) v(o3) v(o2) v(o1) v(o0) v(tr1) v(tr0)
stop when v(done_mon) > 0.5
stop when v(fail_mon) > 0.5
tran $&step_max $&stop_max
wrdata out.txt v(clk_in) v(wclk) v(xdcc.set) v(xdcc.rst)

let word = v(p5)*32 + v(p4)*16 + v(p3)*8 + v(p2)*4 + v(p1)*2 + v(p0)
let off = v(o3)*(-8) + v(o2)*4 + v(o1)*2 + v(o0) + 0.5
let trimcode = v(tr1)*2 + v(tr0)
let last = length(time) - 1
let word_last = word[last]
let off_last = off[last]
let trim_last = trimcode[last]
let fail_last = v(fail_mon)[last]
let end_time = time[last]
echo "end_s $&end_time"
echo "cal_fail $&fail_last"
echo "period_steps $&word_last"
echo "offset_half_steps $&off_last"
echo "trim_code $&trim_last"

* windows in sequencer cycles from the ready edge, codes of the second pass after the swap cycle
if vecmax(v(ready_mon)) > 0.5
  meas tran t_ready when v(ready_mon)=0.5 rise=1
  let ready_edge = seq_start + seq_period * floor((t_ready - seq_start) / seq_period)
  let ready_after = t_ready - word_start
  echo "ready_s $&ready_after"
  let pass = 0
  while pass < passes
    let k = 0
    while k < code_count
      let from = ready_edge + (pass * (code_count + 1) + k + 1) * seq_period + settle
      let to = ready_edge + (pass * (code_count + 1) + k + 2) * seq_period - guard
      echo "window $&pass $&k $&from $&to"
      let k = k + 1
    end
    let pass = pass + 1
  end
  if passes > 1
    let swap_from = ready_edge + (code_count + 1) * seq_period
    let swap_to = swap_from + seq_period + settle
    echo "swap $&swap_from $&swap_to"
  end
  let mid = ready_edge + (floor(code_count / 2) + 1) * seq_period
  let mid_end = mid + seq_period
  meas tran idd_avg avg i(vddi) from=$&mid to=$&mid_end
  echo "supply_a $&idd_avg"
end
rusage traniter tranpoints trantime
.endc
.end
