dcc_outff with set and reset lines each held high across the other's edge, codes 5 and 11

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/dcc_fine.sp
.include ../../circuits/dcc_outff.sp
.include ../../circuits/dcc_count.sp
.include sg13g2_stdcell.spice

* set edge at 1 ns and reset edge a code share of the period later
* Code 8 runs with 300 ps lines and gives the reference delays. Codes 5 and 11 run with 900 ps
* lines, each high at the other line's next edge, and must give the same delays.
.param period=1.25n start=1n edge=60p
.param code=8
.param width={code == 8 ? 240p : 840p}
.param spacing={code*period/16}
.csparam period={period}
.csparam start={start}
.csparam vhalf={vdd/2}
.csparam vlow={0.2*vdd}
.csparam vhigh={0.8*vdd}

vdd vdd 0 pwl(0 0 0.5n {vdd})
voen oen 0 pwl(0 0 0.5n {vdd})
vset set_src 0 pulse(0 {vdd} {start} {edge} {edge} {width} {period})
vrst rst_src 0 pulse(0 {vdd} {start+spacing} {edge} {edge} {width} {period})

* each line ends in two fine cells, trim 0 and no loads, as in the restorer
xs1 set_src 0 vdd 0 vdd 0 vdd 0 vdd s1 vdd 0 dcc_fine
xs2 s1 0 vdd 0 vdd 0 vdd 0 vdd set vdd 0 dcc_fine
xr1 rst_src 0 vdd 0 vdd 0 vdd 0 vdd r1 vdd 0 dcc_fine
xr2 r1 0 vdd 0 vdd 0 vdd 0 vdd rst vdd 0 dcc_fine

* flop with the toggle counter and the clock buffer on its output
xout oen set rst out vdd 0 dcc_outff
xcount out count0 count1 vdd 0 dcc_count
xload out_buf out vdd 0 sg13g2_buf_4

.options method=trap

.control
set num_threads=1
let set_ref = 0
let reset_ref = 0
let shift = 0
foreach code_value 8 5 11
  alterparam code = $code_value
  reset
  tran 2p 10n

  * cycles 2 to 6: set edge k to out rising, the reset edge after it to out falling, and no second
  * rise (at 20 % of vdd) and no dip (at 80 %) between them and the next set edge
  let bad = 0
  let set_sum = 0
  let reset_sum = 0
  let k = 2
  while k le 6
    let t_set = -1
    let t_next = -1
    let t_rst = -1
    let t_up = -1
    let t_down = -1
    let t_dip = -1
    let t_again = -1
    meas tran t_set when v(set)=vhalf rise=$&k
    let k_next = k + 1
    meas tran t_next when v(set)=vhalf rise=$&k_next
    meas tran t_rst when v(rst)=vhalf rise=1 from=$&t_set
    meas tran t_up when v(out)=vhalf rise=1 from=$&t_set
    meas tran t_down when v(out)=vhalf fall=1 from=$&t_up
    meas tran t_dip when v(out)=vhigh fall=1 from=$&t_up
    meas tran t_again when v(out)=vlow rise=1 from=$&t_down
    if t_up lt t_set | t_up gt t_rst | t_down lt t_rst | t_dip lt t_rst | t_again lt t_next
      let bad = bad + 1
    end
    let set_sum = set_sum + t_up - t_set
    let reset_sum = reset_sum + t_down - t_rst
    let k = k + 1
  end
  let set_delay_ps = set_sum / 5 / 1p
  let reset_delay_ps = reset_sum / 5 / 1p
  let skew_ps = reset_delay_ps - set_delay_ps
  if $code_value = 8
    let set_ref = set_delay_ps
    let reset_ref = reset_delay_ps
  end
  let set_shift = abs(set_delay_ps - set_ref)
  let reset_shift = abs(reset_delay_ps - reset_ref)
  if set_shift gt shift
    let shift = set_shift
  end
  if reset_shift gt shift
    let shift = reset_shift
  end
  echo "code $code_value bad_cycles $&bad set_delay_ps $&set_delay_ps reset_delay_ps $&reset_delay_ps skew_ps $&skew_ps"

  * counter state after each of the last four output pulses
  let k = 3
  while k le 6
    let t_up = -1
    meas tran t_up when v(out)=vhalf rise=$&k
    let t_look = t_up + 300p
    meas tran c0 find v(count0) at=$&t_look
    meas tran c1 find v(count1) at=$&t_look
    let b0 = c0 gt vhalf
    let b1 = c1 gt vhalf
    echo "code $code_value pulse $&k count0 $&b0 count1 $&b1"
    let k = k + 1
  end
end
echo "delay_shift_ps $&shift"
.endc
.end
