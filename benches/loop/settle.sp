LAPEL closed loop settling run, fitted oscillator and divider

.include $ROOT/benches/loop/oscillator_phase.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include channel.sp
.include fit.sp
.include snapshot_nodes.sp

.param vdd = 1.2
.param fref = 125e6

* run length, reference delay and pump release, set by run.sh
.param tstop = 100n
.param tref = 2n
.param tenable = 1
.param pump_settled = 0
.param tmax = 50p
.param fb_loop = 0
.param offset = 1n
.csparam tstop = {tstop}
.csparam tref = {tref}
.csparam period = {1/fref}
.csparam fb_loop = {fb_loop}
.csparam offset = {offset}
.csparam tmax = {tmax}
.csparam half = {vdd/2}
.csparam window_from = {tstop - 64/fref}
.csparam vlock = {vlock}

* supply and static controls
vsupply vdd 0 {vdd}
venable enable_source 0 {vdd}
renable enable_source en 1k
* With pump_settled the pump is on at the operating point and tenable is not used. Released from
* off, the pump has not settled within the first 0.13 us at slow (loop-model-agreement.md).
vpump_enable pump_enable_source 0 pwl(0 {pump_settled*vdd} {tenable} {pump_settled*vdd} {tenable + 50p} {vdd})
rpump_enable pump_enable_source pump_en 1k
vhold hold_source 0 0
rhold hold_source hold 1k

* reference, 0.8 V peak to peak from 50 ohm
vreference reference_source 0 pulse(-0.4 0.4 {tref} 150p 150p 3.85n 8n)
rreference reference_source ref_in 50

* transistor blocks
xref_buf ref_in ref vdd 0 ref_buf
xbias_gen en iref ibias_vco ibias_cml vmid vdd 0 bias_gen
xpfd ref div_out up upb dn dnb vdd 0 pfd
xpump up upb dn dnb iref pump_en hold vmid vcp vdd 0 pump
xloop_filter vcp vctrl vdd 0 loop_filter

* fitted stand-in; its output reaches the detector through a kit cell, so the detector sees a real edge
xoscillator vctrl ibias_vco ibias_cml due phase fb update vdd 0 oscillator_phase
xfb div_out fb vdd 0 sg13g2_buf_2

* modulator and the running count of cycles at which div_out is due
* run.sh compiles count.vvp into the run folder; the path stays relative and in lower case,
* because ngspice lowers the case of sim_args
vreset reset_source 0 pwl(0 {vdd} 100p {vdd} 130p 0 1n 0 1.03n {vdd})
rreset reset_source reset_n 1k
* the count moves on when update rises, three cycles after each div_out edge; an analog crossing
* times it, because icarus cannot step back when ngspice rejects a step that held a timed event
acount_inputs [div_out update reset_n] [dcount_clk dcount_update dcount_reset_n] count_input_bridge
.model count_input_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
acount [dcount_clk dcount_update dcount_reset_n ci4 ci3 ci2 ci1 ci0
+ cf19 cf18 cf17 cf16 cf15 cf14 cf13 cf12 cf11 cf10 cf9 cf8 cf7 cf6 cf5 cf4 cf3 cf2 cf1 cf0]
+ [dp3 dp2 dp1 dp0 dd15 dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] count
.model count d_cosim simulation="ivlng" sim_args=["count.vvp"] delay=20p

* count in cycles, one volt a cycle; every bit ramps over the same time, so the sum never steps back
adue [dd0 dd1 dd2 dd3 dd4 dd5 dd6 dd7 dd8 dd9 dd10 dd11 dd12 dd13 dd14 dd15]
+ [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15] due_bridge
.model due_bridge dac_bridge out_low=0 out_high=1 t_rise=20p t_fall=20p
bdue due 0 v = v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5) + 64*v(d6) + 128*v(d7)
+ + 256*v(d8) + 512*v(d9) + 1024*v(d10) + 2048*v(d11) + 4096*v(d12) + 8192*v(d13) + 16384*v(d14)
+ + 32768*v(d15)
acode [dp0 dp1 dp2 dp3] [p0 p1 p2 p3] code_bridge
.model code_bridge dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p

* preset at lock
.ic v(vcp)={vlock} v(vctrl)={vlock}

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
* xspice drops trtol to 1 wherever the deck has A devices; the analog default is put back
set xtrtol=7
save v(phase) v(ref) v(div_out) v(vctrl) v(vcp) v(p0) v(p1) v(p2) v(p3)
tran 1p $&tstop 0 $&tmax
meas tran fb_first when v(div_out)=$&half rise=1
meas tran fb_second when v(div_out)=$&half rise=2
meas tran ref_first when v(ref)=$&half rise=1
meas tran ref_second when v(ref)=$&half rise=2
* the start run is too short for the lock window
if window_from > 0
  meas tran vctrl_mean avg v(vctrl) from=$&window_from to=$&tstop

* detector lead, reference edge to the div_out edge nearest it, over the last 63 cycles
* a meas that fails keeps its old value, so each is checked before it is used
  let lead_total = 0
  let lead_found = 0
  let lead_from = window_from
  while lead_found < 63
    let edge_ref = -1
    let edge_fb = -1
    meas tran edge_ref when v(ref)=$&half rise=1 td=$&lead_from
    if edge_ref < lead_from
      break
    end
    let fb_from = edge_ref - 4e-9
    meas tran edge_fb when v(div_out)=$&half rise=1 td=$&fb_from
    if edge_fb < fb_from
      break
    end
    let lead_total = lead_total + edge_fb - edge_ref
    let lead_found = lead_found + 1
    let lead_from = edge_ref + 1e-9
  end
  if lead_found = 63
    let lead = lead_total / lead_found
    echo "lead = $&lead"

* states for the transistor runs, whose first div_out edge comes fb_loop after their start
* The transistor runs go on from one of the last whole edge pairs. Each state is taken where the
* reference stands fb_loop less that pair's lead (plus or minus the offset for the early and late
* runs) before the pair's reference edge. The latest pair is taken at which the detector has reset
* after the div_out edge before each of the three states.
    if fb_loop > 0
      meas tran ref_last when v(ref)=$&half rise=last
      let chosen = 0
      let back = 1
      while back < 9
        let ref_from = ref_last - (back + 0.5) * period
        let ref_pair = -1
        meas tran ref_pair when v(ref)=$&half rise=1 td=$&ref_from
        let fb_from = ref_pair - 4e-9
        let fb_pair = -1
        meas tran fb_pair when v(div_out)=$&half rise=1 td=$&fb_from
        if ref_pair > ref_from
        if fb_pair > fb_from
          let lead_pair = fb_pair - ref_pair
          let fits = 1
          foreach side 0 1 -1
            let snap_at = ref_pair - fb_loop + lead_pair + ($side) * offset
            let before_from = snap_at - period
            let fb_before = -1
            meas tran fb_before when v(div_out)=$&half rise=1 td=$&before_from
            if fb_before < before_from
              let fits = 0
            end
            if snap_at - fb_before < 0.4e-9
              let fits = 0
            end
          end
          if fits = 1
            let chosen = 1
            break
          end
        end
        end
        let back = back + 1
      end
      if chosen = 0
        echo "snapshot 0 fails: no edge pair among the last eight leaves the detector reset at every start"
      else
        echo "snapshot_lead = $&lead_pair"
        echo "snapshot_pairs_back = $&back"
        foreach side 0 1 -1
          let snap_at = ref_pair - fb_loop + lead_pair + ($side) * offset
          let snap_phase = snap_at - tref - period * floor((snap_at - tref) / period)
          echo "snapshot_phase $side $&snap_phase"
          echo "snapshot_time $side $&snap_at"
          foreach node $snapshot_nodes
            let snap = -1e3
            meas tran snap find v($node) at=$&snap_at
            echo "snapshot $side $node $&snap"
          end
        end
      end
    end
  end
end
echo "vlock = $&vlock"
wrdata loop.data v(phase) v(ref) v(div_out) v(vctrl) v(p0) v(p1) v(p2) v(p3)
rusage totcputime
.endc

.end
