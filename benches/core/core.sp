duty-cycle timing core alone, its line inputs driven a code's share of the period apart
* case.spice holds the models, the cells and the case parameters, and is written by run.sh
.param vdd=1.2
.include case.spice

.param word_period=1.25n word_edge=60p
.param pi_value=3.141592653589793
.param word_shape={word_edge*2*pi_value/(1.386*word_period)}
.param trim1={floor(trim/2)} trim0={trim-2*floor(trim/2)}

* line timing
* The set line's first edge comes one period after the word clock's first rising edge, and each
* code holds for code_periods periods. Codes change 200 ps after a set edge, where the reset pulse
* of every code from 5 to 11 is low, so that no runt is made when its delay jumps.
.param line_edge=60p line_lag=150p
.param line_shape={line_edge/2.197}
.param set_first={word_period*(1.5-input_duty/2)+line_lag}
.param code_switch={set_first+200p+word_period}
.param code_span={code_periods*word_period}
.param stop_time={code_switch+code_count*code_span+1.2*word_period}
.csparam word_period={word_period}
.csparam code_switch={code_switch}
.csparam code_span={code_span}
.csparam code_count={code_count}
.csparam stop_time={stop_time}
.csparam short_stop={short_stop}
.csparam lines_on={lines_on}

* supplies, ramped so that the operating point is the unpowered circuit
vddc vddc 0 pwl(0 0 0.5n {vdd})
vddl vddl 0 pwl(0 0 0.5n {vdd})

* word clock from the spine, 50 ohm source and 100 um of route, as bench duty
bword word_src 0 v={vdd/2}*(1+tanh((sin(2*pi*time/{word_period}-pi/2)-cos(pi*{input_duty}))
+ /({word_shape}*sin(pi*{input_duty}))))
rword word_src clk_in 50
cword clk_in 0 20f

* input buffer, divider held in generation, and the one-shot's loads
xbin clk_in ck vddc 0 dcc_buf
xdiv ck 0 ref refb vddc 0 dcc_div2
xm0 ref pulse 0 vddc vddc 0 l0 vddc 0 dcc_mux2
xm0r refb pulse 0 vddc vddc 0 r0 vddc 0 dcc_mux2
cw_pulse pulse 0 6f

* line sources
* Each source gives a pulse of width pulse_width with tanh edges of line_edge from 10 to 90 %.
* The phase is taken modulo the period about the middle of the low time, so that the wrap and the
* start of each source fall where it sits at 0 V.
bset set_src 0 v={lines_on*vdd/2}*u(time-{set_first}+{(word_period-pulse_width)/2})
+ *(tanh((time-{set_first}-{word_period}*floor((time-{set_first}+{(word_period-pulse_width)/2})/{word_period}))/{line_shape})
+ -tanh((time-{set_first}-{pulse_width}-{word_period}*floor((time-{set_first}+{(word_period-pulse_width)/2})/{word_period}))/{line_shape}))
brst rst_src 0 v={lines_on*vdd/2}*u(time-{set_first}-v(delay)+{(word_period-pulse_width)/2})
+ *(tanh((time-{set_first}-v(delay)-{word_period}*floor((time-{set_first}-v(delay)+{(word_period-pulse_width)/2})/{word_period}))/{line_shape})
+ -tanh((time-{set_first}-v(delay)-{pulse_width}-{word_period}*floor((time-{set_first}-v(delay)+{(word_period-pulse_width)/2})/{word_period}))/{line_shape}))

* reset delay in seconds, code_first to code_first + code_count - 1
bdelay delay 0 v={word_period/16}*({code_first}+max(0,min({code_count-1},floor((time-{code_switch})/{code_span}))))

* route to each line's driver, as the word clock's
rset set_src set_in 50
cset set_in 0 20f
rrst rst_src rst_in 50
crst rst_in 0 20f

* line drivers, input 0 selected as MUX2 and its replica in generation
xm2 rst_in 0 0 0 vddc 0 0 vddc 0 vddc 0 vddc v vddc 0 dcc_mux4
xm2r set_in 0 0 0 vddc 0 0 vddc 0 vddc 0 vddc r2 vddc 0 dcc_mux4

* controls: trim, fine loads and half step off, output enabled
vt0 t0 0 {trim0*vdd}
vt0b t0b 0 {(1-trim0)*vdd}
vt1 t1 0 {trim1*vdd}
vt1b t1b 0 {(1-trim1)*vdd}
vf0 f0 0 0
vf0b f0b 0 {vdd}
vf1 f1 0 0
vf1b f1b 0 {vdd}
vf2 f2 0 0
vf2b f2b 0 {vdd}
vh h 0 0
vhb hb 0 {vdd}
voen oen 0 pwl(0 0 0.5n {vdd})

xcore ck t0 t0b t1 t1b pulse v f0 f0b f1 f1b f2 f2b r2 h hb oen set rst wclk vddc 0 dcc_core

* loads as in dcc_restorer: fine detector, offset sampler, toggle counter and clock buffer
cw_set set 0 2f
cw_rst rst 0 2f
cw_out wclk 0 20f
xfine set rst fine vddc 0 dcc_tspc
xcal rst set cal vddc 0 dcc_tspc
xcnt wclk count0 count1 vddc 0 dcc_count
xload wclk_buf wclk vddl 0 sg13g2_buf_4

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_in) v(pulse) v(set_in) v(rst_in) v(set) v(rst) v(wclk)
if lines_on > 0.5
  tran 10p $&stop_time
else
  tran 10p $&short_stop
end
wrdata out.txt v(clk_in) v(pulse) v(set_in) v(rst_in) v(set) v(rst) v(wclk)

let last = length(time) - 1
let end_time = time[last]
echo "end_s $&end_time"

* two windows a code, for the lines and for the output
* The lines are read from one period after the code change to the next change. The extracted core
* at slow takes more than a period from the set source to the output, so the output's window
* starts 1.9 periods after the change and ends 1.1 periods after the next. Its periods then start
* on the code's second to fourth set edges and end with that code's reset, for any path from 325
* to 2575 ps.
if lines_on > 0.5
  let k = 0
  while k < code_count
    let from = code_switch + k * code_span + word_period
    let to = code_switch + (k + 1) * code_span
    let out_from = code_switch + k * code_span + 1.9 * word_period
    let out_to = to + 1.1 * word_period
    echo "window $&k $&from $&to $&out_from $&out_to"
    let k = k + 1
  end
end
rusage traniter tranpoints trantime
.endc
.end
