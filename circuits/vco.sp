.subckt vco vctrl band0 band1 band2 band3 ibias outp outn vdd vss

* coil model
* The kit has no inductor, so the 1.5 nH centre-tapped coil is modelled as two
* 0.75 nH halves, each with a series r for q 10 at 3.2 GHz and a shunt c to
* substrate at its end. Coupling between the halves is left out.
lcoil_p outp coil_p 0.75n
rcoil_p coil_p ctap 1.5
lcoil_n outn coil_n 0.75n
rcoil_n coil_n ctap 1.5
csub_p outp vss 40f
csub_n outn vss 40f

* cross-coupled pair
* The sources are on vss and the current comes in at the centre tap, so the tank
* sits at the pair's gate-source voltage (about 0.55 V) and its peaks stay well
* under 1.6 V above vss.
xm1 outp outn vss vss sg13_lv_nmos w=160u l=0.13u ng=80       ; gm*rp of 2.2 at slow, band 15, and a lower common mode than 80 um
xm2 outn outp vss vss sg13_lv_nmos w=160u l=0.13u ng=80       ; matches xm1

* centre-tap current source
xm3 ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=2          ; diode for the 50 ua from bias_gen
xr_nf ibias ngate vss rppd w=0.5u l=96u                        ; 50 kohm, with xc_nf a 1.6 mhz filter on the bias noise
xc_nf ngate vss cap_cmim w=36u l=36u                           ; 2 pf
xm5 pdiode ngate vss vss sg13_lv_nmos w=16u l=0.5u ng=8        ; 4 x xm3, 200 ua
xm6 pdiode pdiode vdd vdd sg13_lv_pmos w=32u l=0.5u ng=16        ; diode at the current density of xm7
xr_pf pdiode pgate vss rppd w=0.5u l=96u                       ; 50 kohm, second filter for xm5 and xm6
xc_pf pgate vdd cap_cmim w=36u l=36u                           ; 2 pf to vdd, so the gate follows the supply
xm7 ctap pgate vdd vdd sg13_lv_pmos w=960u l=0.5u ng=480       ; 30 x xm6, 6 ma; saturated with 0.55 v across it at slow
xc_ctap ctap vss cap_cmim w=36u l=36u                          ; 2 pf

* varactors
* Each pmos has its gate on vctrl and its channel ends and well on a node
* coupled to the tank, so a higher vctrl gives less inversion and a higher
* frequency. The coupled node is biased one gate-source voltage above vdd/2,
* which puts the c-v step at vctrl = vdd/2, and no terminal pair sees the
* tank's peak over vss. Units are small because the rf model puts 40 ohm of
* gate resistance in every instance.
xcc_p outp wp cap_cmim w=51.8u l=51.8u                         ; 4 pf, 6 x the varactor in inversion
xcc_n outn wn cap_cmim w=51.8u l=51.8u
xvp_p wp vctrl wp wp sg13_lv_pmos w=3u l=0.2u ng=2 rfmode=1 m=60  ; 0.66 pf inverted, 170 mhz/v at vdd/2 within 15% on the locking bands
xvp_n wn vctrl wn wn sg13_lv_pmos w=3u l=0.2u ng=2 rfmode=1 m=60
xrv_p vbw wp vss rppd w=1u l=7.6u                              ; 2 kohm, 9 ns with the coupling cap, about 3% of the tank loss
xrv_n vbw wn vss rppd w=1u l=7.6u

* varactor bias
* Two pmos diodes between equal resistors put vbw one gate-source voltage above
* vdd/2. The coupling caps hang on vbw at low frequency, so its source
* resistance is kept near 1 kohm. At 20 kohm it drifted for over 100 ns after
* start-up.
xrb_top vdd vbw vss rppd w=2u l=7.5u                           ; 1 kohm, 150 to 190 ua
xdb1 n1 n1 vbw vbw sg13_lv_pmos w=3u l=0.2u ng=2 m=40          ; varactor unit, well on its source as in the varactors
xdb2 n2 n2 n1 n1 sg13_lv_pmos w=3u l=0.2u ng=2 m=40            ; matches xdb1
xrb_bot n2 vss vss rppd w=2u l=7.5u                            ; matches xrb_top

* fixed tank capacitance
xc_fix outp outn cap_cmim w=23.1u l=23.1u                      ; 0.8 pf, puts band 7 near 3.2 ghz at tt

* c3
xc3 vctrl vss cap_cmim w=25.8u l=25.8u                         ; 1 pf rf bypass of the varactor gates

* off level of the bank switches
xrh_top vdd vhalf vss rppd w=0.5u l=96u                        ; 50 kohm
xrh_bot vhalf vss vss rppd w=0.5u l=96u                        ; 50 kohm, vhalf at vdd/2
xc_half vhalf vss cap_cmim w=25.8u l=25.8u                     ; 1 pf

* band bank
* Each bit is a cap pair with a series switch. The switch ends are pulled
* through 21 kohm to the inverted bit, whose high level is vhalf, so an off
* switch sits at vdd/2 and rides the tank swing under 1.6 V while still reverse
* biased, and an on switch has vdd of gate drive. The gate is fed through a
* resistor so that the driver does not set its impedance at rf, because that
* impedance moved the gain by 18%.
xinv0p bandb0 band0 vhalf vhalf sg13_lv_pmos w=1u l=0.13u
xinv0n bandb0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xcb0p outp sw0p cap_cmim w=7.5u l=7.5u                         ; 84 ff a side, about 1.2 % step
xcb0n outn sw0n cap_cmim w=7.5u l=7.5u
xrg0 band0 swg0 vss rppd w=0.5u l=40u                          ; 21 kohm
xsw0 sw0p swg0 sw0n vss sg13_lv_nmos w=20u l=0.13u ng=10       ; q about 30 when on
xrb0p sw0p bandb0 vss rppd w=0.5u l=40u                        ; 21 kohm, far above the cap's reactance
xrb0n sw0n bandb0 vss rppd w=0.5u l=40u

xinv1p bandb1 band1 vhalf vhalf sg13_lv_pmos w=1u l=0.13u
xinv1n bandb1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xcb1p outp sw1p cap_cmim w=7.5u l=15u
xcb1n outn sw1n cap_cmim w=7.5u l=15u
xrg1 band1 swg1 vss rppd w=0.5u l=40u
xsw1 sw1p swg1 sw1n vss sg13_lv_nmos w=40u l=0.13u ng=20
xrb1p sw1p bandb1 vss rppd w=0.5u l=40u
xrb1n sw1n bandb1 vss rppd w=0.5u l=40u

xinv2p bandb2 band2 vhalf vhalf sg13_lv_pmos w=1u l=0.13u
xinv2n bandb2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xcb2p outp sw2p cap_cmim w=15u l=15u
xcb2n outn sw2n cap_cmim w=15u l=15u
xrg2 band2 swg2 vss rppd w=0.5u l=40u
xsw2 sw2p swg2 sw2n vss sg13_lv_nmos w=80u l=0.13u ng=40
xrb2p sw2p bandb2 vss rppd w=0.5u l=40u
xrb2n sw2n bandb2 vss rppd w=0.5u l=40u

xinv3p bandb3 band3 vhalf vhalf sg13_lv_pmos w=1u l=0.13u
xinv3n bandb3 band3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xcb3p outp sw3p cap_cmim w=15u l=30u
xcb3n outn sw3n cap_cmim w=15u l=30u
xrg3 band3 swg3 vss rppd w=0.5u l=40u
xsw3 sw3p swg3 sw3n vss sg13_lv_nmos w=160u l=0.13u ng=80
xrb3p sw3p bandb3 vss rppd w=0.5u l=40u
xrb3n sw3n bandb3 vss rppd w=0.5u l=40u

cw_outp outp vss 4f                                            ; wire estimate
cw_outn outn vss 4f                                            ; wire estimate
.ends vco
