dcc_restorer in generation, shortest and longest line settings at each trim code

* Covered: an edge on every input cycle at set and rst, with the line at tap 0 and no loads
* (shortest) and at tap 15 with three fine loads and the half step on (longest), at trim codes 0 to
* 3, behind a 50 % input so that the one-shot is not clipped. The narrowest pulse of the two lines
* at the output flop is printed. Tap 16 is no MUX1 input, and its edges are printed for the
* longest setting only.
* Not covered: the other taps, load counts and half-step settings (the full table is not run),
* detection, and the output itself. At these two settings set and rst arrive within a few ps of
* each other modulo the period, which the sequencer never sets with the output enabled.

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/dcc_buf.sp
.include ../../circuits/dcc_div2.sp
.include ../../circuits/dcc_oneshot.sp
.include ../../circuits/dcc_mux2.sp
.include ../../circuits/dcc_mux4.sp
.include ../../circuits/dcc_coarse.sp
.include ../../circuits/dcc_fine.sp
.include ../../circuits/dcc_tspc.sp
.include ../../circuits/dcc_outff.sp
.include ../../circuits/dcc_count.sp
.include ../../circuits/dcc_cdl.sp
.include ../../circuits/dcc_core.sp
.include ../../circuits/dcc_restorer.sp
.include sg13g2_stdcell.spice

.param trim=0 longest=0
.param trim1={floor(trim/2)} trim0={trim-2*floor(trim/2)}
.param word_period=1.25n word_edge=60p
.param pi_value=3.141592653589793
.param word_shape={word_edge*2*pi_value/(1.386*word_period)}
.csparam word_period={word_period}
.csparam vhalf={vdd/2}
.csparam vtop={0.9*vdd}

* supplies ramped so that the operating point is the unpowered circuit
vdd vdd 0 pwl(0 0 0.5n {vdd})
voen oen 0 pwl(0 0 0.5n {vdd})

* 50 % word clock behind 50 ohm and 20 fF
bword word_src 0 v={vdd/2}*(1+tanh(sin(2*pi*time/{word_period}-pi/2)/{word_shape}))
rword word_src clk_in 50
cword clk_in 0 20f

* generation controls, tap 0 or tap 15 with every load
vdet det 0 0
vdetb detb 0 {vdd}
ven0 en0 0 {vdd}
ven0b en0b 0 0
ven1 en1 0 {longest*vdd}
ven1b en1b 0 {(1-longest)*vdd}
ven2 en2 0 {longest*vdd}
ven2b en2b 0 {(1-longest)*vdd}
ven3 en3 0 {longest*vdd}
ven3b en3b 0 {(1-longest)*vdd}
vq0 q0 0 {(1-longest)*vdd}
vq0b q0b 0 {longest*vdd}
vq1 q1 0 0
vq1b q1b 0 {vdd}
vq2 q2 0 0
vq2b q2b 0 {vdd}
vq3 q3 0 {longest*vdd}
vq3b q3b 0 {(1-longest)*vdd}
vm0 m0 0 {(1-longest)*vdd}
vm0b m0b 0 {longest*vdd}
vm1 m1 0 0
vm1b m1b 0 {vdd}
vm2 m2 0 0
vm2b m2b 0 {vdd}
vm3 m3 0 {longest*vdd}
vm3b m3b 0 {(1-longest)*vdd}
vf0 f0 0 {longest*vdd}
vf0b f0b 0 {(1-longest)*vdd}
vf1 f1 0 {longest*vdd}
vf1b f1b 0 {(1-longest)*vdd}
vf2 f2 0 {longest*vdd}
vf2b f2b 0 {(1-longest)*vdd}
vh h 0 {longest*vdd}
vhb hb 0 {(1-longest)*vdd}
vt0 t0 0 {trim0*vdd}
vt0b t0b 0 {(1-trim0)*vdd}
vt1 t1 0 {trim1*vdd}
vt1b t1b 0 {(1-trim1)*vdd}

xdcc clk_in det detb en0 en0b en1 en1b en2 en2b en3 en3b
+ q0 q0b q1 q1b q2 q2b q3 q3b m0 m0b m1 m1b m2 m2b m3 m3b f0 f0b f1 f1b f2 f2b h hb
+ t0 t0b t1 t1b oen cpi0 cpi1 cpi2 cpi3 crs0 crs1 crs2 crs3 fine cal count0 count1 wclk vdd 0 dcc_restorer
xload wclk_buf wclk vdd 0 sg13g2_buf_4

.options method=trap

.control
set num_threads=1
let narrowest = 1
let missing = 0
foreach longest_value 0 1
  foreach trim_value 0 1 2 3
    alterparam trim = $trim_value
    alterparam longest = $longest_value
    reset

    * three input periods once the line has filled, the longest line at slow and trim 3 included
    let window_start = 2.6n + (1.6n + 0.6n * $trim_value) * $longest_value
    let stop = window_start + 3 * word_period + 0.7n
    tran 2p $&stop 0 5p

    * three rising edges an input period apart on each node, each pulse reaching 90 % of vdd
    let index = 0
    foreach node xdcc.set xdcc.rst xdcc.pulse xdcc.tap16
      let index = index + 1
      let edges = 0
      let width_min = 1
      let t_last = window_start - word_period / 2
      let k = 1
      while k le 3
        let t_up = -1
        let t_down = -1
        let peak = 0
        let t_look = t_last + word_period / 2
        meas tran t_up when v($node)=vhalf rise=1 from=$&t_look
        let spacing = t_up - t_last
        if t_up gt 0 & (k eq 1 | (spacing gt 0.9 * word_period & spacing lt 1.1 * word_period))
          let edges = edges + 1
          meas tran t_down when v($node)=vhalf fall=1 from=$&t_up
          meas tran peak max v($node) from=$&t_up to=$&t_down
          let width = t_down - t_up
          if width lt width_min
            let width_min = width
          end
          if peak lt vtop
            let edges = edges - 1
          end
          let t_last = t_up
        else
          let t_last = t_last + word_period
        end
        let k = k + 1
      end
      let width_ps = width_min / 1p
      if index le 3 | $longest_value eq 1
        echo "longest $longest_value trim $trim_value $node edges $&edges narrowest_ps $&width_ps"
      end
      if edges ne 3 & (index le 3 | $longest_value eq 1)
        let missing = missing + 1
      end
      if index le 2 & width_min lt narrowest
        let narrowest = width_min
      end
    end
  end
end
let narrowest_ps = narrowest / 1p
echo "narrowest_line_pulse_ps $&narrowest_ps"
echo "missing_edges $&missing"
.endc
.end
