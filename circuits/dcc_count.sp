.subckt dcc_count clk count0 count1 vdd vss
* two-bit johnson counter, count0 <= not count1, count1 <= count0
* Every one of the four states lies on the cycle, so the counter needs no reset.
xpc cb1 count1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; drives the flop 0 input only
xnc cb1 count1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; half of xpc

* flop 0, stages as dcc_tspc
xtn0 e0 vdd cb1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; as dcc_tspc, hold margin
xtp0 e0 vss cb1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1     ; as dcc_tspc
xp10 a0 e0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1      ; as dcc_tspc
xp20 k0 clk a0 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1      ; as dcc_tspc
xn10 k0 e0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1      ; as dcc_tspc
xp30 l0 clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1     ; as dcc_tspc
xn20 l0 k0 b0 vss sg13_lv_nmos w=0.8u l=0.13u ng=1       ; as dcc_tspc
xn30 b0 clk vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1     ; as dcc_tspc
xp40 qb0 l0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1     ; as dcc_tspc
xn40 qb0 l0 c0 vss sg13_lv_nmos w=0.8u l=0.13u ng=1      ; as dcc_tspc
xn50 c0 clk vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1     ; as dcc_tspc
xpq0 count0 qb0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; flop 1 input, logic input and wire
xnq0 count0 qb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; half of xpq0

* flop 1, as flop 0
xtn1 e1 vdd count0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; as flop 0
xtp1 e1 vss count0 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; as flop 0
xp11 a1 e1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1      ; as flop 0
xp21 k1 clk a1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1      ; as flop 0
xn11 k1 e1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1      ; as flop 0
xp31 l1 clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1     ; as flop 0
xn21 l1 k1 b1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1       ; as flop 0
xn31 b1 clk vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1     ; as flop 0
xp41 qb1 l1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1     ; as flop 0
xn41 qb1 l1 c1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1      ; as flop 0
xn51 c1 clk vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1     ; as flop 0
xpq1 count1 qb1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; as flop 0
xnq1 count1 qb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as flop 0

cw_count0 count0 vss 10f                                 ; wire estimate, 50 um to the logic
cw_count1 count1 vss 10f                                 ; wire estimate, 50 um to the logic
.ends
