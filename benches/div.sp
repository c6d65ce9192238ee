LAPEL divider bench: mmd counts at 3.8 GHz, delay, high time, modulus loop and current

.param vdd=1.2
.param fin=3.8e9
.csparam vhalf={vdd/2}
.csparam tin={1/fin}
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/div23_cml.sp
.include ../circuits/div23.sp
.include ../circuits/mmd.sp
.include sg13g2_stdcell.spice

* divider in this run
* The three dividers share only ideal sources, so each runs alone and only until about 4 ns past
* the last edge that its measures read at the slow corner. 16 and 31 select the fixed ratios, and
* 21 the divider that alternates 21 and 26.
.param ratio=16

* supply of the loads and bias sources
* Every run starts from zero with its supplies ramped in 0.5 ns (uic), because the TSPC cells and
* the toggle flop have no unique operating point, and at ss and -40 C the operating point search fails.
vddaux vddaux 0 pwl(0 0 0.5n {vdd})

* oscillator buffer pair at the top band, 0.85 V common mode, 250 mV a side, 50 ohm
vclkp clkp_src 0 sin(0.85 0.25 {fin} 0 0 0)
vclkn clkn_src 0 sin(0.85 -0.25 {fin} 0 0 0)

* ratio 16 from the rails, its own supply so that its current can be read
.if (ratio == 16)
vdd16 vdd16 0 pwl(0 0 0.5n {vdd})
* bias_gen's 50 uA follows vdd and the rppd sheet resistance
ib16 vddaux ibias16 dc {50u * vdd / 1.2 * 260 / rsh_rppd}
rs16p clkp_src clkp16 50
rs16n clkn_src clkn16 50
x16 clkp16 clkn16 ibias16 0 0 0 0 div16 vdd16 0 mmd
* div_out loads: detector input, modulator clock cell and the route to them
xfb16 fb16 div16 vddaux 0 sg13g2_inv_2
xmod16 mc16 div16 vddaux 0 sg13g2_buf_1
croute16 div16 0 10f
.endif

* ratio 31 from the rails
.if (ratio == 31)
vdd31 vdd31 0 pwl(0 0 0.5n {vdd})
ib31 vddaux ibias31 dc {50u * vdd / 1.2 * 260 / rsh_rppd}
rs31p clkp_src clkp31 50
rs31n clkn_src clkn31 50
x31 clkp31 clkn31 ibias31 vdd31 vdd31 vdd31 vdd31 div31 vdd31 0 mmd
xfb31 fb31 div31 vddaux 0 sg13g2_inv_2
xmod31 mc31 div31 vddaux 0 sg13g2_buf_1
croute31 div31 0 10f
.endif

* ratio 21 and 26 in turn, set on each rising div_out edge through kit cells as the modulator does
* p follows the flop through one gate, so that at fast it moves 0.21 ns after the edge, at the early
* end of the window that mmd.sp states. The loop's modulator moves it about 0.1 ns after the edge.
.if (ratio == 21)
vddalt vddalt 0 pwl(0 0 0.5n {vdd})
ibalt vddaux ibiasalt dc {50u * vdd / 1.2 * 260 / rsh_rppd}
rsaltp clkp_src clkpalt 50
rsaltn clkn_src clknalt 50
xtoggle ptog ptogn divalt ptogn vddaux vddaux 0 sg13g2_dfrbp_1
xp02 palt02 ptog vddaux 0 sg13g2_buf_2
xp13 palt13 ptog vddaux 0 sg13g2_inv_2
xalt clkpalt clknalt ibiasalt palt02 palt13 palt02 palt13 divalt vddalt 0 mmd
xfbalt fbalt divalt vddaux 0 sg13g2_inv_2
croutealt divalt 0 10f
.endif

.options method=trap

.control
set num_threads=1

* ratio 16, read up to its 12th rising edge (53.1 ns at slow)
tran 5p 57n 0 5p uic
set ratio16 = $curplot

* counts over div_out cycles 3 to 11, as whole input periods between rising edges
* The first cycles after the supply ramp start from an arbitrary state and can be short.
let err16 = 0
let k = 3
while k <= 11
  let kn = k + 1
  let ta = -1
  let tb = -1
  meas tran ta when v(div16)=vhalf rise=$&k
  meas tran tb when v(div16)=vhalf rise=$&kn
  if abs(floor((tb - ta) / tin + 0.5) - 16) > 0.5
    let err16 = err16 + 1
  end
  let k = k + 1
end
echo "count_err_16 = $&err16"

* clock to div_out, traced back through each cell
let qd = v(x16.xcell1.q_p) - v(x16.xcell1.q_n)
let cd = v(clkp16) - v(clkn16)
let t4 = -1
let t3 = -1
let t2 = -1
let t1 = -1
let tq = -1
let tc = -1
meas tran t4 when v(div16)=vhalf rise=6
meas tran t3 when v(x16.out3)=vhalf rise=last to=$&t4
meas tran t2 when v(x16.out2)=vhalf rise=last to=$&t3
meas tran t1 when v(x16.out1)=vhalf rise=last to=$&t2
meas tran tq when qd=0 rise=last to=$&t1
meas tran tc when cd=0 rise=last to=$&tq
let tdiv = (t4 - tc) / 1p
echo "clk_to_div_out_ps = $&tdiv"

* first cell's converter, out1 over 20 of its cycles from the third div_out edge, and the least
* peak of the q latch's differential swing that drives it
let tstart = -1
let tend = -1
meas tran tstart when v(div16)=vhalf rise=3
meas tran tend when v(div16)=vhalf rise=8
let high_least = 1
let high_most = 0
let peak_least = 9
let low_most = -9
let k = 1
while k <= 20
  let ta = -1
  let tb = -1
  let tn = -1
  meas tran ta when v(x16.out1)=vhalf rise=$&k from=$&tstart
  meas tran tb when v(x16.out1)=vhalf fall=1 from=$&ta
  meas tran tn when v(x16.out1)=vhalf rise=1 from=$&tb
  meas tran peak max v(x16.out1) from=$&ta to=$&tb
  meas tran low min v(x16.out1) from=$&tb to=$&tn
  let high = tb - ta
  if high < high_least
    let high_least = high
  end
  if high > high_most
    let high_most = high
  end
  if peak < peak_least
    let peak_least = peak
  end
  if low > low_most
    let low_most = low
  end
  let k = k + 1
end
let value = high_least / 1p
echo "out1_high_min_ps = $&value"
let value = high_most / 1p
echo "out1_high_max_ps = $&value"
echo "out1_peak_min_v = $&peak_least"
echo "out1_low_max_v = $&low_most"
meas tran qd_top max qd from=$&tstart to=$&tend
meas tran qd_bottom min qd from=$&tstart to=$&tend
let value = qd_top / 1m
if -qd_bottom < qd_top
  let value = -qd_bottom / 1m
end
echo "q_swing_min_mv = $&value"

* div_out high time, compared with ratio 31's below
let ta = -1
let tb = -1
meas tran ta when v(div16)=vhalf rise=6
meas tran tb when v(div16)=vhalf fall=1 from=$&ta
let hi16 = tb - ta

* supply current over eight output cycles
let ta = -1
let tb = -1
let idd = 0
meas tran ta when v(div16)=vhalf rise=3
meas tran tb when v(div16)=vhalf rise=11
meas tran idd avg i(vdd16) from=$&ta to=$&tb
let iddma = -idd / 1m
echo "idd_ma = $&iddma"

* ratio 31, read up to its 12th rising edge (96.5 ns at slow)
alterparam ratio=31
reset
tran 5p 101n 0 5p uic

* counts over div_out cycles 3 to 11
let err31 = 0
let k = 3
while k <= 11
  let kn = k + 1
  let ta = -1
  let tb = -1
  meas tran ta when v(div31)=vhalf rise=$&k
  meas tran tb when v(div31)=vhalf rise=$&kn
  if abs(floor((tb - ta) / tin + 0.5) - 31) > 0.5
    let err31 = err31 + 1
  end
  let k = k + 1
end
echo "count_err_31 = $&err31"

* div_out high time, the shorter of the two fixed ratios
let ta = -1
let tb = -1
meas tran ta when v(div31)=vhalf rise=6
meas tran tb when v(div31)=vhalf fall=1 from=$&ta
let hi31 = tb - ta
let hival = {$ratio16}.hi16
if hi31 < hival
  let hival = hi31
end
let hins = hival / 1n
echo "div_high_ns = $&hins"

* modulus loop: clock edge that drops out1, to modout of cell 2 at modin of cell 1
* Read only when ratio 31 counts right. A chain that never swallows has no modulus edge, and its
* failed measures would void the run instead of letting divider_ratio_31 judge the count.
if err31 < 0.5
  let qd31 = v(x31.xcell1.q_p) - v(x31.xcell1.q_n)
  let cd31 = v(clkp31) - v(clkn31)
  let tm = -1
  let to = -1
  let tq = -1
  let tc = -1
  meas tran tm when v(x31.mod2)=vhalf rise=6
  meas tran to when v(x31.out1)=vhalf fall=last to=$&tm
  meas tran tq when qd31=0 fall=last to=$&to
  meas tran tc when cd31=0 rise=last to=$&tq
  let loop = (tm - tc) / 1p
  echo "loop_ps = $&loop"
end

* ratio 21 and 26, read up to the 12th rising edge (75.2 ns at slow)
alterparam ratio=21
reset
tran 5p 79n 0 5p uic

* the toggle flop holds, until the next edge, the p set on this edge
let erralt = 0
let k = 3
while k <= 11
  let kn = k + 1
  let ta = -1
  let tb = -1
  let pset = -1
  meas tran ta when v(divalt)=vhalf rise=$&k
  meas tran tb when v(divalt)=vhalf rise=$&kn
  let tread = tb - 50p
  meas tran pset find v(ptog) at=$&tread
  let want = 26 - 5 * floor(pset / vhalf / 2 + 0.5)
  if abs(floor((tb - ta) / tin + 0.5) - want) > 0.5
    let erralt = erralt + 1
  end
  let k = k + 1
end
echo "count_err_alt = $&erralt"

* p update after div_out rises, as set by the kit cells
let ta = -1
let tp = -1
meas tran ta when v(divalt)=vhalf rise=6
meas tran tp when v(palt02)=vhalf cross=1 from=$&ta
let pdelay = (tp - ta) / 1n
echo "p_update_ns = $&pdelay"
.endc

.end
