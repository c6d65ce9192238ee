.subckt dcc_outff d clk rst out vdd vss
* set flop, tspc on the set line
xp1 a d vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1         ; as dcc_tspc
xp2 n1 clk a vdd sg13_lv_pmos w=0.8u l=0.13u ng=1        ; as dcc_tspc
xn1 n1 d vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1        ; as dcc_tspc
xp3 n2 clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1      ; as dcc_tspc
xn2 n2 n1 b vss sg13_lv_nmos w=0.8u l=0.13u ng=1         ; as dcc_tspc
xn3 b clk vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1       ; as dcc_tspc, also carries the clear
xp4 qb n2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         ; holds qb high once n2 is cleared
xn4 qb n2 c vss sg13_lv_nmos w=2u l=0.13u ng=2          ; set edge, extracted set to out 219.8 ps at tt against rst to out 219.6 ps
xn5 c clk e vss sg13_lv_nmos w=2.1u l=0.13u ng=2        ; as xn4, with xdm 2.4 um of the set line's gate load
xn6 e rq vss vss sg13_lv_nmos w=2.25u l=0.13u ng=2      ; as xn4 but wider, since its gate is off the set line, cuts the pull-down while the reset fires
xdm vss clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; dummy gate, set line load equal to the reset line's

* reset of the set flop
* The reset also discharges n2 while the set line is high, so that a set line still high cannot
* set the flop again before its next rising edge.
xpr qb rq vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=3      ; reset edge, wide to outpull the set stack when the set line is still high
xnc n2 r b vss sg13_lv_nmos w=0.8u l=0.13u ng=1          ; as xn2, in parallel with it
xpi r rq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1          ; clears n2 well inside the reset pulse
xni r rq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1        ; half of xpi

* qb keeper while the set line is low
* Without it qb floats after a reset with the set line low, and the end of the reset pulse lifts
* it over vdd through xpr, which delays the next set edge.
xpk qb q k vdd sg13_lv_pmos w=0.3u l=0.13u ng=1          ; keeper, on while the output is low
xpkc k clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1      ; as xpk, off while the set line is high

* reset flop, tspc on the reset line with its data high
* With the data high the input stage would only hold the evaluate device off, so that device
* takes the clear (qb high, the output low) instead. The flop stays cleared while the reset line
* is high, so only the next rising edge fires it again.
xrp3 m2 rst vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1     ; as xp3
xrn2 m2 qb g vss sg13_lv_nmos w=0.8u l=0.13u ng=1        ; clear, as xn2
xrn3 g rst vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1      ; as xn3
xrp4 rq m2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1     ; recharges rq before a set edge soon after the reset (code 11)
xrn4 rq m2 h vss sg13_lv_nmos w=3.5u l=0.13u ng=2        ; reset edge, drives xpr, xn6 and the r inverter
xrn5 h rst vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2      ; as xrn4

* A reset line that falls before the clear would leave the reset flop set, so this device also
* ends the pulse from the output state.
xrpc rq q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1       ; minimum, loses to xrn4 until m2 falls

* output driver, 1:3:9
xp6 q qb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1        ; first of the taper
xn6q q qb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1       ; half of xp6
xp7 qn q vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=3        ; 3x
xn7 qn q vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2        ; half of xp7
xp8 out qn vdd vdd sg13_lv_pmos w=14.4u l=0.13u ng=8     ; 9x, drives 50 fF of clock load at 30 ps edges
xn8 out qn vss vss sg13_lv_nmos w=7.2u l=0.13u ng=4      ; half of xp8

.ends
