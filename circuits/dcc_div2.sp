.subckt dcc_div2 clk det ref refb vdd vss
* toggle flop a
xpa1 aa qa vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1      ; input stage, as dcc_tspc
xpa2 na1 clk aa vdd sg13_lv_pmos w=0.8u l=0.13u ng=1     ; as xpa1, stacked
xna1 na1 qa vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1     ; half of xpa1
xpa3 na2 clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1    ; precharge within half an input period
xna2 na2 na1 ba vss sg13_lv_nmos w=0.8u l=0.13u ng=1     ; evaluate
xna3 ba clk vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1     ; as xna2, stacked
xpa4 qa na2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1     ; drives feedback, retime path and ref buffer
xna4 qa na2 ca vss sg13_lv_nmos w=1.2u l=0.13u ng=1      ; as xpa4 with the stack
xna5 ca clk vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1     ; as xna4, stacked

* three inverters to flop b, for hold margin against its evaluate stage
xpd1 d1 qa vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1      ; small, delay only
xnd1 d1 qa vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1      ; half of xpd1
xpd2 d2 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1      ; as xpd1
xnd2 d2 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1      ; as xpd1
xpd3 d3 d2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1      ; drives the flop b input stage
xnd3 d3 d2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1      ; half of xpd3

* flop b takes the complement of a on the same edge, so ref and refb rise through equal paths
xpb1 ab d3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1      ; as flop a
xpb2 nb1 clk ab vdd sg13_lv_pmos w=0.8u l=0.13u ng=1     ; as flop a
xnb1 nb1 d3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1     ; as flop a
xpb3 nb2 clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1    ; as flop a
xnb2 nb2 nb1 bb vss sg13_lv_nmos w=0.8u l=0.13u ng=1     ; as flop a
xnb3 bb clk vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1     ; as flop a
xpb4 qb nb2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1     ; as flop a
xnb4 qb nb2 cb vss sg13_lv_nmos w=1.2u l=0.13u ng=1      ; as flop a
xnb5 cb clk vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1     ; as flop a
xpl vdd qb vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1      ; dummy gate, matches the load that qa feeds back
xnl vss qb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1      ; half of xpl

* equal output buffers, each gated by det
* While det is low both outputs are held low, so that nothing toggles at the REF rate on the
* line and matching line inputs during generation. Both gates are alike, so REF and REFB stay matched.
xpra r1 qa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; first buffer stage, nand of qa and det
xpga r1 det vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; as xpra
xnra r1 qa ga vss sg13_lv_nmos w=1u l=0.13u ng=1         ; 2x for the stack, edges as the inverter it replaced
xnga ga det vss vss sg13_lv_nmos w=1u l=0.13u ng=1       ; as xnra, static input at the rail
xprb ref r1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2       ; drives mux0 input and wire
xnrb ref r1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1     ; half of xprb
xpsa r2 qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; as xpra
xpgb r2 det vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; as xpga
xnsa r2 qb gb vss sg13_lv_nmos w=1u l=0.13u ng=1         ; as xnra
xngb gb det vss vss sg13_lv_nmos w=1u l=0.13u ng=1       ; as xnga
xpsb refb r2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2      ; as xprb
xnsb refb r2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1    ; as xnrb

cw_ref ref vss 6f                                        ; wire estimate, 30 um to mux0
cw_refb refb vss 6f                                      ; wire estimate, 30 um to the replica mux0
.ends
