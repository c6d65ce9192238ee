.subckt dcc_fine in full fullb half halfb t0 t0b t1 t1b out vdd vss
* same stages and trim loads as dcc_coarse, so that x has the coarse edge rate at every trim code
xpe p1 vss vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=4      ; as dcc_coarse, always on
xpi x in p1 vdd sg13_lv_pmos w=4.4u l=0.13u ng=4         ; as dcc_coarse
xni x in n1 vss sg13_lv_nmos w=2.2u l=0.13u ng=2         ; as dcc_coarse
xne n1 vdd vss vss sg13_lv_nmos w=2.2u l=0.13u ng=2      ; as dcc_coarse, always on
xpo out x vdd vdd sg13_lv_pmos w=3u l=0.13u ng=3         ; as dcc_coarse

* output stage with a least width
* Once out has risen, xph holds it high until rd, out delayed through ob, rises too, so that a
* pulse narrowed by the loaded cells leaves the cell at full swing and at least as wide as the rd
* delay, which grows with the trim code like the cell's own load. A wider pulse still ends with x.
* The rising edge is driven by xpo alone as before, so the fine step stays as it was.
xno s x vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2         ; 2x dcc_coarse, stacked under xnr and xnk
xnr out rd s vss sg13_lv_nmos w=3.5u l=0.13u ng=2        ; as xno, ends the pulse once rd is high
xnk out ob s vss sg13_lv_nmos w=0.5u l=0.13u ng=1        ; holds out low between pulses, loses to xph
xph out ob h vdd sg13_lv_pmos w=2u l=0.13u ng=1          ; brings a partial swing up on the rst load
xphr h rd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1         ; as xph, releases out once rd is high
xpb ob out vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1      ; light load on out
xnb ob out vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1      ; ob falls fast enough on its wire that rd follows out
xpd rd ob vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1       ; least width about 330 ps at ss, trim 0, extracted, under the pulse
xnd rd ob vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1       ; minimum, rearms as out falls
xrs0 rd t0 r0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; passes the low part of rd, where xnr turns on
xrc0 vdd r0 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2       ; trim lsb on rd, pmos to load it from 0 V
xrs1 rd t1 r1 vss sg13_lv_nmos w=1u l=0.13u ng=1         ; 2x xrs0
xrc1 vdd r1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4       ; 2x xrc0

* load trim, as dcc_coarse
xs0n x t0 y0 vss sg13_lv_nmos w=1.2u l=0.13u ng=1        ; as dcc_coarse
xs0p x t0b y0 vdd sg13_lv_pmos w=2.4u l=0.13u ng=2       ; as dcc_coarse
xl0 vss y0 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=4      ; as dcc_coarse
xl0p vdd y0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=4     ; as dcc_coarse
xs1n x t1 y1 vss sg13_lv_nmos w=2.4u l=0.13u ng=2        ; as dcc_coarse
xs1p x t1b y1 vdd sg13_lv_pmos w=4.8u l=0.13u ng=4       ; as dcc_coarse
xl1 vss y1 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=8      ; as dcc_coarse
xl1p vdd y1 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=8     ; as dcc_coarse

* full step load
* The trim part sits behind the step switch, so it moves only while the step is on. Its 4.5 and 9
* units (not 2 and 4) make up for the series switch. Switch and units are sized on the extracted
* cell, where yf carries about 6 fF of wiring and yf0 and yf1 about 2.5 fF each.
xsfn x full yf vss sg13_lv_nmos w=1.9u l=0.13u ng=2      ; junctions and yf wiring give tau_c/4 at trim 0
xsfp x fullb yf vdd sg13_lv_pmos w=3.8u l=0.13u ng=4     ; 2x nmos
xsf0n yf t0 yf0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; a quarter of the coarse lsb switch
xsf0p yf t0b yf0 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1    ; 2x nmos
xlf0 vss yf0 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=2    ; 4.5 units with xlf0p, see above
xlf0p vdd yf0 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=2   ; pmos half, as dcc_coarse
xsf1n yf t1 yf1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1     ; a quarter of the coarse msb switch
xsf1p yf t1b yf1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1    ; 2x nmos
xlf1 vss yf1 vss vss sg13_lv_nmos w=1.8u l=0.13u ng=4    ; 2x the lsb part
xlf1p vdd yf1 vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=4   ; pmos half

* half step load, half of the full step
xshn x half yh vss sg13_lv_nmos w=0.7u l=0.13u ng=1      ; yh has nearly the wiring of yf, so under half of xsfn
xshp x halfb yh vdd sg13_lv_pmos w=1.4u l=0.13u ng=2     ; 2x nmos
xsh0n yh t0 yh0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1    ; half of xsf0n, minimum width
xsh0p yh t0b yh0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1    ; 2x nmos
xlh0 vss yh0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; with xlh0p, half of the full step's trim part
xlh0p vdd yh0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   ; pmos half
xsh1n yh t1 yh1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; half of xsf1n
xsh1p yh t1b yh1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1    ; 2x nmos
xlh1 vss yh1 vss vss sg13_lv_nmos w=1u l=0.13u ng=3      ; 2x the lsb part
xlh1p vdd yh1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=3     ; pmos half

.ends
