.subckt div23_cml clkp clkn ibias p modin modout out vdd vss

* bias and control inputs
xbias ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1       ; 50 uA diode, every tail mirrors it
xpb_p pb p vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1           ; static input, minimum
xpb_n pb p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1           ; static input, minimum

* latch a, tracks not q while clk is low, or 0 while s is high
xa_tail ta ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=4        ; 200 uA, about 0.3 V of vds left
xa_trk tat clkn ta vss sg13_lv_nmos w=6u l=0.13u ng=4         ; switch at 250 mV of clock drive
xa_hld tah clkp ta vss sg13_lv_nmos w=6u l=0.13u ng=4         ; as xa_trk
xa_run tad s_n tat vss sg13_lv_nmos w=6u l=0.13u ng=4         ; above the clock pair, so its source stays near 0.4 V
xa_swl a_p s_p tat vss sg13_lv_nmos w=6u l=0.13u ng=4         ; swallow, the whole track current into a_p
xa_d1 a_n q_n tad vss sg13_lv_nmos w=6u l=0.13u ng=4          ; 30 uA/um at 0.68 V, full switching on 0.33 V
xa_d2 a_p q_p tad vss sg13_lv_nmos w=6u l=0.13u ng=4          ; as xa_d1
xa_c1 a_n a_p tah vss sg13_lv_nmos w=6u l=0.13u ng=4          ; loop gain about 2
xa_c2 a_p a_n tah vss sg13_lv_nmos w=6u l=0.13u ng=4          ; as xa_c1
xa_rp a_p vdd vss rppd w=1u l=7u b=0                          ; 1.9 kohm, 0.37 V swing
xa_rn a_n vdd vss rppd w=1u l=7u b=0                          ; as xa_rp

* latch q, tracks a while clk is high
xq_tail tq ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=4        ; 200 uA
xq_trk tqd clkp tq vss sg13_lv_nmos w=6u l=0.13u ng=4         ; as xa_trk
xq_hld tqh clkn tq vss sg13_lv_nmos w=6u l=0.13u ng=4         ; as xa_trk
xq_d1 q_n a_p tqd vss sg13_lv_nmos w=6u l=0.13u ng=4          ; as xa_d1
xq_d2 q_p a_n tqd vss sg13_lv_nmos w=6u l=0.13u ng=4          ; as xa_d1
xq_c1 q_n q_p tqh vss sg13_lv_nmos w=6u l=0.13u ng=4          ; as xa_c1
xq_c2 q_p q_n tqh vss sg13_lv_nmos w=6u l=0.13u ng=4          ; as xa_c1
xq_rp q_p vdd vss rppd w=1u l=7u b=0                          ; 1.9 kohm
xq_rn q_n vdd vss rppd w=1u l=7u b=0                          ; 1.9 kohm

* latch m, tracks q and modin while clk is low
xm_tail tm ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=4        ; 200 uA
xm_trk tmt clkn tm vss sg13_lv_nmos w=6u l=0.13u ng=4         ; as xa_trk
xm_hld tmh clkp tm vss sg13_lv_nmos w=6u l=0.13u ng=4         ; as xa_trk
xm_run tmd modin tmt vss sg13_lv_nmos w=6u l=0.13u ng=4       ; rail-to-rail gate, 30 mV drop
xm_frc tmt modin m_p vdd sg13_lv_pmos w=4u l=0.13u ng=2       ; modin low tracks 0, a pmos so modin needs no inverter
xm_d1 m_n q_p tmd vss sg13_lv_nmos w=6u l=0.13u ng=4          ; as xa_d1
xm_d2 m_p q_n tmd vss sg13_lv_nmos w=6u l=0.13u ng=4          ; as xa_d1
xm_c1 m_n m_p tmh vss sg13_lv_nmos w=6u l=0.13u ng=4          ; as xa_c1
xm_c2 m_p m_n tmh vss sg13_lv_nmos w=6u l=0.13u ng=4          ; as xa_c1
xm_rp m_p vdd vss rppd w=1u l=7u b=0                          ; 1.9 kohm
xm_rn m_n vdd vss rppd w=1u l=7u b=0                          ; 1.9 kohm

* latch s, tracks m and p while clk is high
xs_tail ts ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=4        ; 200 uA
xs_trk tst clkp ts vss sg13_lv_nmos w=6u l=0.13u ng=4         ; as xa_trk
xs_hld tsh clkn ts vss sg13_lv_nmos w=6u l=0.13u ng=4         ; as xa_trk
xs_run tsd p tst vss sg13_lv_nmos w=6u l=0.13u ng=4           ; as xm_run
xs_frc s_p pb tst vss sg13_lv_nmos w=6u l=0.13u ng=4          ; p low tracks 0
xs_d1 s_n m_p tsd vss sg13_lv_nmos w=6u l=0.13u ng=4          ; as xa_d1
xs_d2 s_p m_n tsd vss sg13_lv_nmos w=6u l=0.13u ng=4          ; as xa_d1
xs_c1 s_n s_p tsh vss sg13_lv_nmos w=6u l=0.13u ng=4          ; as xa_c1
xs_c2 s_p s_n tsh vss sg13_lv_nmos w=6u l=0.13u ng=4          ; as xa_c1
xs_rp s_p vdd vss rppd w=1u l=7u b=0                          ; 1.9 kohm
xs_rn s_n vdd vss rppd w=1u l=7u b=0                          ; 1.9 kohm

* q to cmos
xoq_tail toq ibias vss vss sg13_lv_nmos w=16u l=0.5u ng=4     ; 400 uA, slews oq_o in about 20 ps
xoq_1 oq_d q_p toq vss sg13_lv_nmos w=6u l=0.13u ng=2         ; q swings 0.17 V at 3.8 GHz at ss, 125 C, and a wider pair steers little more but loads q
xoq_2 oq_o q_n toq vss sg13_lv_nmos w=6u l=0.13u ng=2         ; as xoq_1
xoq_p1 oq_d oq_d vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4      ; keeps oq_d near 0.5 V at ss, 125 C, so xoq_1 stays out of triode
xoq_p2 oq_o oq_d vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4      ; 1:1 mirror
xoq_i1p oq_b oq_o vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1      ; oq_o only falls to 0.25 V to 0.34 V, so the nmos is kept small
xoq_i1n oq_b oq_o vss vss sg13_lv_nmos w=1u l=0.13u ng=1      ; see xoq_i1p
xoq_i2p out oq_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2       ; clocks a whole tspc cell, about 20 fF
xoq_i2n out oq_b vss vss sg13_lv_nmos w=3u l=0.13u ng=2       ; as xoq_i2p

* m to cmos
xom_tail tom ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=1      ; 100 uA, modout of the first cell is not timed
xom_1 om_d m_p tom vss sg13_lv_nmos w=3u l=0.13u ng=1         ; switches on 0.33 V at 100 uA
xom_2 om_o m_n tom vss sg13_lv_nmos w=3u l=0.13u ng=1         ; as xom_1
xom_p1 om_d om_d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1       ; 1:1 mirror
xom_p2 om_o om_d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1       ; 1:1 mirror
xom_i1p om_b om_o vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; small nmos, as xoq_i1p
xom_i1n om_b om_o vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; see xom_i1p
xom_i2p modout om_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; wire load only
xom_i2n modout om_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; wire load only

* wire loads
cw_out out vss 4f                                             ; wire estimate
cw_modout modout vss 4f                                       ; wire estimate

.ends div23_cml
