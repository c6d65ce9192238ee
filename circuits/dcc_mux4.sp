.subckt dcc_mux4 i0 i1 i2 i3 s0 s0b s1 s1b s2 s2b s3 s3b out vdd vss
* one-hot selects, tri-state inverters on a shared node
* Select devices sit next to m, so that an unselected input that toggles stays cut off from m.
xpe0 m s0b a0 vdd sg13_lv_pmos w=2u l=0.13u ng=1         ; 2x the nmos, equal edges
xpi0 a0 i0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1        ; as xpe0, stacked
xni0 b0 i0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1        ; tap load a third of a coarse cell input
xne0 m s0 b0 vss sg13_lv_nmos w=1u l=0.13u ng=1          ; as xni0, stacked
xpe1 m s1b a1 vdd sg13_lv_pmos w=2u l=0.13u ng=1         ; as input 0
xpi1 a1 i1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1        ; as input 0
xni1 b1 i1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1        ; as input 0
xne1 m s1 b1 vss sg13_lv_nmos w=1u l=0.13u ng=1          ; as input 0
xpe2 m s2b a2 vdd sg13_lv_pmos w=2u l=0.13u ng=1         ; as input 0
xpi2 a2 i2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1        ; as input 0
xni2 b2 i2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1        ; as input 0
xne2 m s2 b2 vss sg13_lv_nmos w=1u l=0.13u ng=1          ; as input 0
xpe3 m s3b a3 vdd sg13_lv_pmos w=2u l=0.13u ng=1         ; as input 0
xpi3 a3 i3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1        ; as input 0
xni3 b3 i3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1        ; as input 0
xne3 m s3 b3 vss sg13_lv_nmos w=1u l=0.13u ng=1          ; as input 0

* output taper
* m drives a small inverter instead of the output stage. With the output stage on m, m did not
* swing fully on a narrowed pulse at ff, 1.14 V and 125 C, and a 167 ps pulse from tap 15 left MUX2
* as a 43 ps runt.
xpb mb m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1          ; a quarter of the old load on m
xnb mb m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1        ; half of xpb
xpc mc mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1         ; 2x taper
xnc mc mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1         ; half of xpc
xpo out mc vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2        ; drives a fine cell or a mux input and a buffer
xno out mc vss vss sg13_lv_nmos w=2u l=0.13u ng=1        ; half of xpo

cw_out out vss 4f                                        ; wire estimate, 20 um
.ends
