.subckt dcc_oneshot clk t0 t0b t1 t1b pulse vdd vss
* pulse = clk and not(clk delayed by three coarse cells)
* The delay stages copy dcc_coarse with its trim loads, so that the pulse stays three coarse
* delays wide at every trim code and corner.
xpe1 p1 vss vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=4     ; as dcc_coarse, always on
xpi1 x1 clk p1 vdd sg13_lv_pmos w=4.4u l=0.13u ng=4      ; as dcc_coarse
xni1 x1 clk n1 vss sg13_lv_nmos w=2.2u l=0.13u ng=2      ; as dcc_coarse
xne1 n1 vdd vss vss sg13_lv_nmos w=2.2u l=0.13u ng=2     ; as dcc_coarse, always on
xpo1 a1 x1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=3        ; as dcc_coarse
xno1 a1 x1 vss vss sg13_lv_nmos w=1.75u l=0.13u ng=2     ; as dcc_coarse
xs10n x1 t0 y10 vss sg13_lv_nmos w=1.2u l=0.13u ng=1     ; as dcc_coarse
xs10p x1 t0b y10 vdd sg13_lv_pmos w=2.4u l=0.13u ng=2    ; as dcc_coarse
xl10 vss y10 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=4    ; as dcc_coarse
xl10p vdd y10 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=4   ; as dcc_coarse
xs11n x1 t1 y11 vss sg13_lv_nmos w=2.4u l=0.13u ng=2     ; as dcc_coarse
xs11p x1 t1b y11 vdd sg13_lv_pmos w=4.8u l=0.13u ng=4    ; as dcc_coarse
xl11 vss y11 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=8    ; as dcc_coarse
xl11p vdd y11 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=8   ; as dcc_coarse

xpe2 p2 vss vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=4     ; as the first stage
xpi2 x2 a1 p2 vdd sg13_lv_pmos w=4.4u l=0.13u ng=4       ; as the first stage
xni2 x2 a1 n2 vss sg13_lv_nmos w=2.2u l=0.13u ng=2       ; as the first stage
xne2 n2 vdd vss vss sg13_lv_nmos w=2.2u l=0.13u ng=2     ; as the first stage
xpo2 a2 x2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=3        ; as the first stage
xno2 a2 x2 vss vss sg13_lv_nmos w=1.75u l=0.13u ng=2     ; as the first stage
xs20n x2 t0 y20 vss sg13_lv_nmos w=1.2u l=0.13u ng=1     ; as the first stage
xs20p x2 t0b y20 vdd sg13_lv_pmos w=2.4u l=0.13u ng=2    ; as the first stage
xl20 vss y20 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=4    ; as the first stage
xl20p vdd y20 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=4   ; as the first stage
xs21n x2 t1 y21 vss sg13_lv_nmos w=2.4u l=0.13u ng=2     ; as the first stage
xs21p x2 t1b y21 vdd sg13_lv_pmos w=4.8u l=0.13u ng=4    ; as the first stage
xl21 vss y21 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=8    ; as the first stage
xl21p vdd y21 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=8   ; as the first stage

xpe3 p3 vss vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=4     ; as the first stage
xpi3 x3 a2 p3 vdd sg13_lv_pmos w=4.4u l=0.13u ng=4       ; as the first stage
xni3 x3 a2 n3 vss sg13_lv_nmos w=2.2u l=0.13u ng=2       ; as the first stage
xne3 n3 vdd vss vss sg13_lv_nmos w=2.2u l=0.13u ng=2     ; as the first stage
xpo3 a3 x3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=3        ; as the first stage
xno3 a3 x3 vss vss sg13_lv_nmos w=1.75u l=0.13u ng=2     ; as the first stage
xs30n x3 t0 y30 vss sg13_lv_nmos w=1.2u l=0.13u ng=1     ; as the first stage
xs30p x3 t0b y30 vdd sg13_lv_pmos w=2.4u l=0.13u ng=2    ; as the first stage
xl30 vss y30 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=4    ; as the first stage
xl30p vdd y30 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=4   ; as the first stage
xs31n x3 t1 y31 vss sg13_lv_nmos w=2.4u l=0.13u ng=2     ; as the first stage
xs31p x3 t1b y31 vdd sg13_lv_pmos w=4.8u l=0.13u ng=4    ; as the first stage
xl31 vss y31 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=8    ; as the first stage
xl31p vdd y31 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=8   ; as the first stage

xpd a3n a3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; turns the delayed clock over for the nand
xnd a3n a3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; half of xpd

* nand and output inverter
xpa pn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; nand pull-up
xpb pn a3n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; as xpa
xna pn clk e vss sg13_lv_nmos w=1u l=0.13u ng=1          ; stacked pull-down sets the rising edge
xnb e a3n vss vss sg13_lv_nmos w=1u l=0.13u ng=1         ; as xna
xpo pulse pn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2      ; drives both mux0 inputs
xno pulse pn vss vss sg13_lv_nmos w=2u l=0.13u ng=1      ; half of xpo

.ends
