.subckt dcc_restorer clk_in det detb en0 en0b en1 en1b en2 en2b en3 en3b
+ q0 q0b q1 q1b q2 q2b q3 q3b m0 m0b m1 m1b m2 m2b m3 m3b f0 f0b f1 f1b f2 f2b h hb
+ t0 t0b t1 t1b oen cpi0 cpi1 cpi2 cpi3 crs0 crs1 crs2 crs3 fine cal count0 count1 out vdd vss

* input and ref
xbin clk_in ck vdd vss dcc_buf
xdiv ck det ref refb vdd vss dcc_div2

* line input and its replica
xm0 ref pulse det detb detb det l0 vdd vss dcc_mux2
xm0r refb pulse det detb detb det r0 vdd vss dcc_mux2
xd0 l0 l0dummy vdd vss dcc_buf
xd0r r0 rcpi vdd vss dcc_buf
xc0r r0 vss vdd t0 t0b t1 t1b r0dummy vdd vss dcc_coarse

* coarse line
xcdl l0 en0 en0b en1 en1b en2 en2b en3 en3b t0 t0b t1 t1b
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vdd vss dcc_cdl

* pulse-width identifier at taps 4, 8, 12 and 15
xbc4 tap4 ck4 vdd vss dcc_buf
xbc8 tap8 ck8 vdd vss dcc_buf
xbc12 tap12 ck12 vdd vss dcc_buf
xbc15 tap15 ck15 vdd vss dcc_buf
xcpi0 rcpi ck4 cpi0 vdd vss dcc_tspc
xcpi1 rcpi ck8 cpi1 vdd vss dcc_tspc
xcpi2 rcpi ck12 cpi2 vdd vss dcc_tspc
xcpi3 rcpi ck15 cpi3 vdd vss dcc_tspc

* mux1, one 4-to-1 per tap offset, and its replica
xm1a l0 tap4 tap8 tap12 q0 q0b q1 q1b q2 q2b q3 q3b u0 vdd vss dcc_mux4
xm1b tap1 tap5 tap9 tap13 q0 q0b q1 q1b q2 q2b q3 q3b u1 vdd vss dcc_mux4
xm1c tap2 tap6 tap10 tap14 q0 q0b q1 q1b q2 q2b q3 q3b u2 vdd vss dcc_mux4
xm1d tap3 tap7 tap11 tap15 q0 q0b q1 q1b q2 q2b q3 q3b u3 vdd vss dcc_mux4
xm1r r0 vss vss vss vdd vss vss vdd vss vdd vss vdd r1 vdd vss dcc_mux4

* coarse detector
xbu0 u0 cku0 vdd vss dcc_buf
xbu1 u1 cku1 vdd vss dcc_buf
xbu2 u2 cku2 vdd vss dcc_buf
xbu3 u3 cku3 vdd vss dcc_buf
xbr1 r1 rcrs vdd vss dcc_buf
xcrs0 rcrs cku0 crs0 vdd vss dcc_tspc
xcrs1 rcrs cku1 crs1 vdd vss dcc_tspc
xcrs2 rcrs cku2 crs2 vdd vss dcc_tspc
xcrs3 rcrs cku3 crs3 vdd vss dcc_tspc

* mux2 and its replica
xm2 u0 u1 u2 u3 m0 m0b m1 m1b m2 m2b m3 m3b v vdd vss dcc_mux4
xm2r r1 vss vss vss vdd vss vss vdd vss vdd vss vdd r2 vdd vss dcc_mux4

* timing core: one-shot, fine line, matching line and output flop
xcore ck t0 t0b t1 t1b pulse v f0 f0b f1 f1b f2 f2b r2 h hb oen set rst out vdd vss dcc_core
cw_pulse pulse vss 6f                                    ; wire estimate, 30 um from the core to both mux0
cw_set set vss 2f                                        ; wire estimate, 10 um to the fine detector and sampler
cw_rst rst vss 2f                                        ; as cw_set
cw_out out vss 20f                                       ; wire estimate, 100 um to the clock buffer

* fine detector, offset sampler and the output's toggle counter
xfine set rst fine vdd vss dcc_tspc
xcal rst set cal vdd vss dcc_tspc
xcnt out count0 count1 vdd vss dcc_count
.ends
