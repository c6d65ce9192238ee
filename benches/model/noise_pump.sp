LAPEL pump output current noise into vcp held at vmid, both switches on and both off

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd = 1.2
.param switches_on = 1

* supply and static controls
vsupply vdd 0 {vdd}
venable en 0 {vdd}
vhold hold 0 0

* up and dn, both on or both off
vup up 0 {switches_on*vdd}
vupb upb 0 {(1-switches_on)*vdd}
vdn dn 0 {switches_on*vdd}
vdnb dnb 0 {(1-switches_on)*vdd}

* bias, with the oscillator tail and cml divider inputs as diodes of their own size
xbias_gen en iref ibias_vco ibias_cml vmid vdd 0 bias_gen
xvco_input ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xcml_input ibias_cml ibias_cml 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
xpump up upb dn dnb iref en hold vmid vcp vdd 0 pump

* vcp held at vdd/2, its current read as a voltage across 1 ohm
* The noise run's operating point fails to converge when the input source has no ac value.
vsense vcp vcp_held 0
vheld vcp_held 0 dc {vdd/2} ac 1
hsense current_probe 0 vsense 1

.options method=trap
.control
set num_threads=1

foreach state 1 0
  alterparam switches_on = $state
  reset
  op
  let current_ua = 1e6 * i(vsense)
  echo "current_on{$state}_ua = $&current_ua"
  noise v(current_probe) vheld dec 1 10k 1meg
  setplot previous
  let frequency_low = frequency[0]
  let frequency_high = frequency[2]
  echo "frequencies_hz = $&frequency_low $&frequency_high"
  let low = onoise_spectrum[0] * onoise_spectrum[0]
  let high = onoise_spectrum[2] * onoise_spectrum[2]
  echo "noise_on{$state}_10k_a2_hz = $&low"
  echo "noise_on{$state}_a2_hz = $&high"
  destroy all
end
.endc

.end
