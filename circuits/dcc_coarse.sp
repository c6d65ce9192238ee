.subckt dcc_coarse in en enb t0 t0b t1 t1b out vdd vss
* tri-state stage, enable devices at the rails
xpe p1 enb vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=4      ; 2x nmos, rise and fall of x within 2 ps
xpi x in p1 vdd sg13_lv_pmos w=4.4u l=0.13u ng=4         ; same as xpe, stacked pair
xni x in n1 vss sg13_lv_nmos w=2.2u l=0.13u ng=2         ; sets tau_c 88 ps at tt, trim 0
xne n1 en vss vss sg13_lv_nmos w=2.2u l=0.13u ng=2       ; same as xni, stacked pair
xpk x en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1        ; parks x high when off, minimum

* output stage
xpo out x vdd vdd sg13_lv_pmos w=3u l=0.13u ng=3         ; drives next cell, mux input and wire
xno out x vss vss sg13_lv_nmos w=1.75u l=0.13u ng=2      ; balances cell rise and fall delay at tt

* load trim, 8 and 16 units of 0.4u x 0.13u gate
* Each load is half nmos to vss and half pmos to vdd. An nmos load alone has its full capacitance
* only above threshold, so it slowed the falling edge of x more than the rising one. At trim 3 a
* pulse then lost 7 ps a cell at fast and 18 ps at ff, 1.14 V, 125 C, and with the halves 3 and 11.
xs0n x t0 y0 vss sg13_lv_nmos w=1.2u l=0.13u ng=1        ; switch well below the load time constant
xs0p x t0b y0 vdd sg13_lv_pmos w=2.4u l=0.13u ng=2       ; 2x nmos for a symmetric switch
xl0 vss y0 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=4      ; trim lsb with xl0p, +20 ps at tt
xl0p vdd y0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=4     ; pmos half of the lsb load
xs1n x t1 y1 vss sg13_lv_nmos w=2.4u l=0.13u ng=2        ; 2x the lsb switch
xs1p x t1b y1 vdd sg13_lv_pmos w=4.8u l=0.13u ng=4       ; 2x nmos
xl1 vss y1 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=8      ; trim msb with xl1p, 2x the lsb load
xl1p vdd y1 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=8     ; pmos half of the msb load

cw_out out vss 2f                                        ; wire estimate, 10 um to the next cell
.ends
