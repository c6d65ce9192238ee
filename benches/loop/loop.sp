LAPEL closed loop on transistors, ten reference cycles from the settled state

.include $ROOT/circuits/mmd.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include channel.sp
.include preset.sp
.include snapshot.sp

.param vdd = 1.2
.param fref = 125e6

* run length, reference phase, end of the measured cycles and pump enable, set by run.sh
* a negative tref starts the reference part way through a cycle
.param tstop = 100n
.param tref = 2n
.param measure_to = 0
.param pump_on = 1
.csparam tstop = {tstop}
.csparam half = {vdd/2}
.csparam measure_to = {measure_to}
.csparam period = {1/fref}

* band bits of the preset band
.param band3 = {floor(band/8)}
.param band2 = {floor(band/4) - 2*floor(band/8)}
.param band1 = {floor(band/2) - 2*floor(band/4)}
.param band0 = {band - 2*floor(band/2)}

* supply and static controls
vsupply vdd 0 {vdd}
venable enable_source 0 {vdd}
renable enable_source en 1k
vpump_enable pump_enable_source 0 {pump_on*vdd}
rpump_enable pump_enable_source pump_en 1k
vhold hold_source 0 0
rhold hold_source hold 1k
vband0 band0_source 0 {band0*vdd}
rband0 band0_source band0 1k
vband1 band1_source 0 {band1*vdd}
rband1 band1_source band1 1k
vband2 band2_source 0 {band2*vdd}
rband2 band2_source band2 1k
vband3 band3_source 0 {band3*vdd}
rband3 band3_source band3 1k

* reference, 0.8 V peak to peak from 50 ohm
vreference reference_source 0 pulse(-0.4 0.4 {tref} 150p 150p 3.85n 8n)
rreference reference_source ref_in 50

* loop
xref_buf ref_in ref vdd 0 ref_buf
xbias_gen en iref ibias_vco ibias_cml vmid vdd 0 bias_gen
xpfd ref div_out up upb dn dnb vdd 0 pfd
xpump up upb dn dnb iref pump_en hold vmid vcp vdd 0 pump
xloop_filter vcp vctrl vdd 0 loop_filter
xvco vctrl band0 band1 band2 band3 ibias_vco outp outn vdd 0 vco
xvco_buf outp outn mmd_p mmd_n clk vdd 0 vco_buf
xmmd mmd_p mmd_n ibias_cml p0 p1 p2 p3 div_out vdd 0 mmd

* lane and word clocks, with their loads
xdiv_lane clk lane laneb vdd 0 div2_tspc
xdiv_word lane word wordb vdd 0 div2_tspc
clane lane 0 50f
cword word 0 100f

* modulator, ratio 16 until the first div_out edge (loop_modulator in feedback_count.sv)
* run.sh compiles mash.vvp into the run folder; the path stays relative and in lower case,
* because ngspice lowers the case of sim_args
vreset reset_source 0 pwl(0 {vdd} 100p {vdd} 130p 0 1n 0 1.03n {vdd})
rreset reset_source reset_n 1k
amash_inputs [div_out reset_n] [dmash_clk dmash_reset_n] mash_input_bridge
.model mash_input_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
amash [dmash_clk dmash_reset_n ci4 ci3 ci2 ci1 ci0
+ cf19 cf18 cf17 cf16 cf15 cf14 cf13 cf12 cf11 cf10 cf9 cf8 cf7 cf6 cf5 cf4 cf3 cf2 cf1 cf0]
+ [~dpb3 ~dpb2 ~dpb1 ~dpb0] mash
.model mash d_cosim simulation="ivlng" sim_args=["mash.vvp"] delay=20p

* code to the divider through kit inverters, from the complement
* an inverter has half the devices of a buffer, and these cells set much of the run time
amash_outputs [dpb0 dpb1 dpb2 dpb3] [pb0 pb1 pb2 pb3] mash_output_bridge
.model mash_output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p
xp0 p0 pb0 vdd 0 sg13g2_inv_1
xp1 p1 pb1 vdd 0 sg13g2_inv_1
xp2 p2 pb2 vdd 0 sg13g2_inv_1
xp3 p3 pb3 vdd 0 sg13g2_inv_1

* the tank started from a 30 mV imbalance about its operating common mode, which run.sh takes from
* the oscillator bench's operating point; snapshot.sp holds the rest of the state
.ic v(outp)={tank_cm + 15m} v(outn)={tank_cm - 15m}
* klu takes about a sixth off these runs, and gave the same edges and vctrl as sparse at tt
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
* xspice drops trtol to 1 wherever the deck has A devices; the analog default is put back,
* which halves the time points
set xtrtol=7
save v(clk) v(ref) v(div_out) v(vctrl) v(p0) v(p1) v(p2) v(p3)
tran 6.25p $&tstop 0 6.25p
meas tran fb_first when v(div_out)=$&half rise=1

* reference period, every cycle from the first edge
if measure_to > 0
  let ref_edges = 0
  let ref_worst = 0
  let ref_last = 0
  let edge = 1
* a meas past the end of the run would fail the run, so the loop stops a period before it
  while ref_last + 1.1 * period < tstop
    let ref_edge = -1
    meas tran ref_edge when v(ref)=$&half rise=$&edge
    if ref_edge <= ref_last
      break
    end
    if edge > 1
      let ref_error = abs(ref_edge - ref_last - period)
      if ref_error > ref_worst
        let ref_worst = ref_error
      end
    end
    let ref_last = ref_edge
    let ref_edges = ref_edges + 1
    let edge = edge + 1
  end
  echo "ref_edges = $&ref_edges"
  echo "ref_period_worst = $&ref_worst"
end
* div_out rises within a few ps of a rising clk edge, so cycles are counted on clk's falling edges
let clk_falling = 2 * half - v(clk)
wrdata loop.data v(clk) clk_falling v(ref) v(div_out) v(vctrl) v(p0) v(p1) v(p2) v(p3)
rusage totcputime
.endc

.end
