.subckt pump up upb dn dnb iref en hold vmid vcp vdd vss

* control
xi1p enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1       ; static, minimum size
xi1n enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1       ; static, minimum size
xi2p holdb hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   ; static, minimum size
xi2n holdb hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; static, minimum size
xr1p rn1 enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; run = en and not hold, series pmos doubled
xr2p run hold rn1 vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; series pmos doubled
xr1n run enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1      ; static, minimum size
xr2n run hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; static, minimum size
xi3p runb run vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1     ; static, minimum size
xi3n runb run vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; static, minimum size
xh1p hn1 enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; hen = en and hold, series pmos doubled
xh2p hen holdb hn1 vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; series pmos doubled
xh1n hen enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1      ; static, minimum size
xh2n hen holdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; static, minimum size
xi4p henb hen vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1     ; static, minimum size
xi4n henb hen vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; static, minimum size

* cascoded reference mirror
xcin iref vbc kin vss sg13_lv_nmos w=4u l=1u ng=1          ; cascodes run at 5 uA per um, so kin matches kdn
xdiode kin iref vss vss sg13_lv_nmos w=5u l=1u ng=5        ; 5 units of 1u/1u take the 20 uA iref
xcng iref vss cap_cmim w=18u l=18u                         ; 0.5 pF absorbs the kick when nbo is switched on
xgoff iref enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; off switch, sinks iref when disabled
xgon iref run nbo vss sg13_lv_nmos w=1u l=0.13u ng=1       ; pass switch, gate load only
xgoff2 nbo runb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; off switch, gate load only

* amplifier and cascode bias
xpb1 pbias iref vss vss sg13_lv_nmos w=1u l=1u ng=1        ; one unit, 4 uA
xpb2 pbias pbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1       ; pmos diode, 2u/1u at 4 uA
xpboff pbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   ; off switch, gate load only
xvbi vbc pbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1         ; 4 uA into the cascode bias diode
xvbd vbc vbc vss vss sg13_lv_nmos w=0.2u l=1u ng=1         ; narrow, puts the unit drains near 0.18 V

* down source and bleed
xdn kdn nbo vss vss sg13_lv_nmos w=25u l=1u ng=25          ; 25 units, 100 uA
xcdn vdn vbc kdn vss sg13_lv_nmos w=20u l=1u ng=10         ; 5 uA per um like xcin
xdsw vcp dn vdn vss sg13_lv_nmos w=4u l=0.13u ng=2         ; small drop keeps the cascode saturated at vcp 0.3 V
xdsd vd dnb vdn vss sg13_lv_nmos w=4u l=0.13u ng=2         ; matches xdsw
xbleed kbl nbo vss vss sg13_lv_nmos w=3u l=1u ng=3         ; 3 units, 12 uA
xcbl vcp vbc kbl vss sg13_lv_nmos w=2.4u l=1u ng=1         ; 5 uA per um like xcin

* up source
xup vup pcp vdd vdd sg13_lv_pmos w=30u l=1u ng=25          ; 25 units of 1.2u/1u, 100 uA, keeps pcp in the replica amplifier's range
xusw vcp upb vup vdd sg13_lv_pmos w=8u l=0.13u ng=2        ; twice the nmos switch for the same drop
xusd vd up vup vdd sg13_lv_pmos w=8u l=0.13u ng=2          ; matches xusw
xpoff pcp run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; off switch, wins over the amplifier's 8 uA

* replica, a full copy of the output branch
* A fifth-size replica put its own noise on pcp, where the five times larger up source carried it at
* 25 times its power, three quarters of the pump's output noise. A full copy cuts that share fivefold.
xrup vrp pcp vdd vdd sg13_lv_pmos w=30u l=1u ng=25         ; 25 units, 100 uA, as xup
xrusw vr vss vrp vdd sg13_lv_pmos w=8u l=0.13u ng=2        ; as xusw, held on
xrdsw vr vdd vrn vss sg13_lv_nmos w=4u l=0.13u ng=2        ; as xdsw, held on
xcrn vrn vbc krn vss sg13_lv_nmos w=20u l=1u ng=10         ; 5 uA per um like xcin
xrdn krn nbo vss vss sg13_lv_nmos w=25u l=1u ng=25         ; 25 units, 100 uA, as xdn
xcc pcp vzc cap_cmim w=57.7u l=57.7u                       ; 5 pF miller cap, for the replica stage's five times larger gm
xrz vzc vr vss rppd w=1u l=38.65u                          ; 10k moves the miller zero into the left half plane

* replica amplifier, vr forced to vcp, output pcp
xa1nt a1nt iref vss vss sg13_lv_nmos w=2u l=1u ng=2        ; 2 units, 8 uA
xa1n1 a1pm vr a1nt vss sg13_lv_nmos w=4u l=0.5u ng=2       ; wide pair for the lowest vgs at vcp 0.9 V
xa1n2 pcp vcp a1nt vss sg13_lv_nmos w=4u l=0.5u ng=2       ; matches xa1n1
xa1p1 a1pm a1pm vdd vdd sg13_lv_pmos w=2u l=1u ng=1        ; long mirror for gain
xa1p2 pcp a1pm vdd vdd sg13_lv_pmos w=2u l=1u ng=1         ; matches xa1p1
xa1pt a1pt pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=2       ; 2 units, 8 uA, covers vcp below the nmos range
xa1p3 a1nm vr a1pt vdd sg13_lv_pmos w=8u l=0.5u ng=2       ; wide pair for the lowest vgs at vcp 0.3 V
xa1p4 pcp vcp a1pt vdd sg13_lv_pmos w=8u l=0.5u ng=2       ; matches xa1p3
xa1n3 a1nm a1nm vss vss sg13_lv_nmos w=1u l=1u ng=1        ; long mirror for gain
xa1n4 pcp a1nm vss vss sg13_lv_nmos w=1u l=1u ng=1         ; matches xa1n3

* dump node follower, vd tracks vcp
xa2nt a2nt iref vss vss sg13_lv_nmos w=4u l=1u ng=4        ; 4 units, 16 uA
xa2n1 a2pm vcp a2nt vss sg13_lv_nmos w=4u l=0.5u ng=2      ; wide pair for the lowest vgs at vcp 0.9 V
xa2n2 vd vd a2nt vss sg13_lv_nmos w=4u l=0.5u ng=2         ; matches xa2n1
xa2p1 a2pm a2pm vdd vdd sg13_lv_pmos w=4u l=1u ng=2        ; long mirror for gain
xa2p2 vd a2pm vdd vdd sg13_lv_pmos w=4u l=1u ng=2          ; matches xa2p1
xa2pt a2pt pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=4       ; 4 units, 16 uA
xa2p3 a2nm vcp a2pt vdd sg13_lv_pmos w=8u l=0.5u ng=2      ; wide pair for the lowest vgs at vcp 0.3 V
xa2p4 vd vd a2pt vdd sg13_lv_pmos w=8u l=0.5u ng=2         ; matches xa2p3
xa2n3 a2nm a2nm vss vss sg13_lv_nmos w=2u l=1u ng=2        ; long mirror for gain
xa2n4 vd a2nm vss vss sg13_lv_nmos w=2u l=1u ng=2          ; matches xa2n3
xcvd vd vss cap_cmim w=36.5u l=36.5u                       ; 2 pF holds vd within 50 mV while only one side dumps

* hold follower, vcp driven to vmid
xa3nt a3nt iref vss vss sg13_lv_nmos w=30u l=1u ng=30      ; 30 units, 120 uA
xa3ns a3ns hen a3nt vss sg13_lv_nmos w=8u l=0.13u ng=4     ; enable switch, 20 mV drop
xa3n1 a3pm vmid a3ns vss sg13_lv_nmos w=40u l=0.5u ng=20   ; weak inversion for the lowest output resistance
xa3n2 vcp vcp a3ns vss sg13_lv_nmos w=40u l=0.5u ng=20     ; matches xa3n1
xa3p1 a3pm a3pm vdd vdd sg13_lv_pmos w=12u l=0.5u ng=6     ; mirror at 60 uA
xa3p2 vcp a3pm vdd vdd sg13_lv_pmos w=12u l=0.5u ng=6      ; matches xa3p1
xa3pt a3pt pbias vdd vdd sg13_lv_pmos w=60u l=1u ng=30     ; 30 units, 120 uA
xa3ps a3ps henb a3pt vdd sg13_lv_pmos w=16u l=0.13u ng=8   ; enable switch, 20 mV drop
xa3p3 a3nm vmid a3ps vdd sg13_lv_pmos w=80u l=0.5u ng=40   ; weak inversion for the lowest output resistance
xa3p4 vcp vcp a3ps vdd sg13_lv_pmos w=80u l=0.5u ng=40     ; matches xa3p3
xa3n3 a3nm a3nm vss vss sg13_lv_nmos w=6u l=0.5u ng=6      ; mirror at 60 uA
xa3n4 vcp a3nm vss vss sg13_lv_nmos w=6u l=0.5u ng=6       ; matches xa3n3

cw_vcp vcp vss 10f                                         ; wire estimate, 50 um
.ends pump
