.subckt loop_filter vcp vctrl vdd vss

* r1, the bias resistor's segment so icp*r1 tracks
xr1a vcp r1a vss rppd w=2u l=7.47u                         ; 11 x 1k
xr1b r1a r1b vss rppd w=2u l=7.47u                         ; same segment
xr1c r1b r1c vss rppd w=2u l=7.47u                         ; same segment
xr1d r1c r1d vss rppd w=2u l=7.47u                         ; same segment
xr1e r1d r1e vss rppd w=2u l=7.47u                         ; same segment
xr1f r1e r1f vss rppd w=2u l=7.47u                         ; same segment
xr1g r1f r1g vss rppd w=2u l=7.47u                         ; same segment
xr1h r1g r1h vss rppd w=2u l=7.47u                         ; same segment
xr1i r1h r1i vss rppd w=2u l=7.47u                         ; same segment
xr1j r1i r1j vss rppd w=2u l=7.47u                         ; same segment
xr1k r1j vz vss rppd w=2u l=7.47u                          ; same segment

* c1
xc1a vz vss cap_cmim w=81.6u l=81.6u                       ; 8 x 10 pF
xc1b vz vss cap_cmim w=81.6u l=81.6u                       ; 10 pF
xc1c vz vss cap_cmim w=81.6u l=81.6u                       ; 10 pF
xc1d vz vss cap_cmim w=81.6u l=81.6u                       ; 10 pF
xc1e vz vss cap_cmim w=81.6u l=81.6u                       ; 10 pF
xc1f vz vss cap_cmim w=81.6u l=81.6u                       ; 10 pF
xc1g vz vss cap_cmim w=81.6u l=81.6u                       ; 10 pF
xc1h vz vss cap_cmim w=81.6u l=81.6u                       ; 10 pF

* c2
xc2 vcp vss cap_cmim w=34.6u l=34.6u                       ; 1.8 pF, the pump output adds about 0.2 pF

* r3, third pole with c3
* c3 is a cap_cmim inside the oscillator at its control input, where it also grounds the
* varactors' second-harmonic current, so with the varactor load about 2 pF sits at vctrl
xr3 vcp vctrl vss rppd w=1u l=38.65u                        ; 10k, pole near 8 MHz

cw_vctrl vctrl vss 20f                                     ; wire estimate, 100 um
.ends loop_filter
