.subckt vco_buf inp inn mmd_p mmd_n clk vdd vss

* local bias
* The cml tail follows (vdd - vgs) over rppd and the loads are rppd too, so
* the output common mode tracks vdd and holds near 0.85 v at every corner.
xr_ref vdd nbias vss rppd w=0.5u l=20u                        ; 10 kohm, about 60 ua
xm_ref nbias nbias vss vss sg13_lv_nmos w=4u l=0.26u ng=2
xr_gtop vdd vgate vss rppd w=0.5u l=34.3u                     ; input common mode at 0.7 vdd, so the gate peak stays under 1.45 v at fast
xr_gbot vgate vss vss rppd w=0.5u l=80u
xc_gate vgate vss cap_cmim w=15u l=15u                        ; 0.34 pf

* cml buffer for div23_cml
xcc_p inp cg_p cap_cmim w=7u l=7u                             ; 73 ff, passes 0.7 to 0.77 of the tank swing to the gate
xcc_n inn cg_n cap_cmim w=7u l=7u
xrg_p cg_p vgate vss rppd w=0.5u l=30u                        ; 16 kohm
xrg_n cg_n vgate vss rppd w=0.5u l=30u
xm1 mmd_n cg_p cml_tail vss sg13_lv_nmos w=16u l=0.13u ng=8   ; switches fully on 0.3 v a side
xm2 mmd_p cg_n cml_tail vss sg13_lv_nmos w=16u l=0.13u ng=8
xrl_p vdd mmd_p vss rppd w=2u l=3.2u                          ; 450 ohm, 0.3 v a side at 3.8 ghz into div23_cml at the slow corner
xrl_n vdd mmd_n vss rppd w=2u l=3.2u
xm_tail cml_tail nbias vss vss sg13_lv_nmos w=108u l=0.26u ng=54 ; 27 x xm_ref, 1.6 ma; wide for the lower input common mode

* cmos clock
xcc_clk inp ci cap_cmim w=8u l=8u                             ; 96 ff
xrf_clk ci c1 vss rppd w=0.5u l=40u                           ; self bias at the inverter threshold
xi1p c1 ci vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xi1n c1 ci vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xi2p c2 c1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xi2n c2 c1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xi3p clk c2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4            ; drives div2_tspc and its wire
xi3n clk c2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* dummy on inn
* A copy of the first two clock stages, so that both tank sides see the same load.
xcc_dum inn di cap_cmim w=8u l=8u
xrf_dum di d1 vss rppd w=0.5u l=40u
xd1p d1 di vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xd1n d1 di vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xd2p d2 d1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xd2n d2 d1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1

cw_mmd_p mmd_p vss 10f                                        ; wire estimate
cw_mmd_n mmd_n vss 10f                                        ; wire estimate
cw_clk clk vss 10f                                            ; wire estimate
.ends vco_buf
