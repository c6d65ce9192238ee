# Oscillator gain curve moved with the corner

## What failed

The first varactors were sg13_lv_nmos units coupled to the tank through cap_cmim, with their gates biased through 21 kohm from a replica one threshold above vdd/2. Stepped-control runs put the steepest part of the frequency curve at vctrl = 0.6 V at the slow corner, 0.85 V at tt and above 0.95 V at fast, so the reach below vmid fell to 20 MHz at slow. Driven alone with a fixed sine, the same varactor and bias network had its steepest slope near 0.5 V at every corner.

## Cause

The coupled gate node has a time constant of about 50 ns (21 kohm against 2.4 pF). Within a 12 ns run its DC level was set by charge conservation on a nonlinear capacitor rather than by the bias, and it shifted with every control step. In the loop the same node would put a pole and zero near 3 MHz into the oscillator gain, inside the loop bandwidth.

## Fix

The varactors are DC-coupled. An sg13_lv_nmos and an sg13_lv_pmos (well on vctrl) in parallel have their gates on the tank and their channel ends on vctrl. The nmos step falls near vctrl = 0.8 V and the pmos step near 0.4 V, so their sum is flat across the 0.3 V to vdd - 0.3 V window. With the final sizes the reach each way from vmid is at least 40.6 MHz at slow, 45.6 MHz at tt and 46.6 MHz at fast. The gain read from the stepped bench agrees within 2% with separate 30 ns runs at fixed control, since no slow node in the oscillator is disturbed by a control step.

## Run

Hand runs fv (stepped control, bands 0 and 15) and ls2 (varactor and bias network driven by a sine) in the vco run folder, tt, slow and fast, schematic.

## Later

This fix belongs to the tank on vdd. The varactors are now AC-coupled pmos units with their gate on vctrl (see vco-varactor-polarity and vco-varactor-bias-source).
