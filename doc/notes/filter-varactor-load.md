# Third pole moved by the varactor load

## What failed

The filter was first drawn with R3 of 40 kohm and 0.3 pF of cap_cmim on vctrl, on the plan's assumption that the varactors add about 0.2 pF to make C3 0.5 pF. A small-signal hand run of circuits/vco.sp at tt read 1.06 pF at the oscillator's vctrl input at vmid, so vctrl carried about 1.38 pF and the third pole fell from 8 MHz to about 2.9 MHz. Against a crossover near 1.3 MHz that costs about 15 degrees of phase margin.

## Cause

The vctrl input is the channel capacitance of the varactors on both sides of the tank. The varactors are sized for 170 MHz/V, and that load alone is twice the plan's whole C3. The oscillator was later changed to NMOS and PMOS varactors with their channel ends on vctrl and no coupling capacitors, and its bench then read 1.04, 1.08 and 1.14 pF at slow, tt and fast with the oscillator stopped, so the finding stands.

## Fix

The cap_cmim on vctrl was removed and R3 was cut to 20 kohm (two of the 10 kohm segments), which puts the pole near 7.5 MHz on the varactor load and wire. The lower R3 also lowers its noise. The loop model must take C3 from the oscillator bench's input capacitance at each corner rather than from the plan.

## Run

A hand run outside the registered benches: the small-signal input capacitance of circuits/vco.sp at vctrl = vmid, tt, schematic.

## Later

C3 has since moved into the oscillator as a 1 pF cap_cmim at its control input and R3 is 10 kohm. With the varactors the control input now loads vctrl with about 2.06 pF at vdd/2, 2.3 pF at 0.3 V and 1.6 to 1.7 pF at vdd - 0.3 V (hand runs of the centre-tap oscillator, schematic).
