# Out converter of div23_cml short of headroom at ss with bcs passives

## What failed

`make crossings` at commit 375a583 found the mmd miscounting on every output cycle at ss_bcs (ss, 1.14 V, 125 °C, bcs passives), with ratio 16 counting 28 and ratio 31 counting 32. The first cell's out1 gave pulses 77 ps to 117 ps high in its 526 ps period, some peaking at only 0.71 V, and cell 2 missed them. At slow (the same transistors with wcs passives) the cell still counted, but on pulses only 154 ps to 182 ps high that peaked at 1.04 V.

## Cause

The design review suspected the current density of the converter's input pair on a 0.33 V to 0.37 V swing. Two other things were found.

At 3.8 GHz the q latch does not reach its static swing. Its least differential peak is 170 mV to 178 mV at ss and 125 °C and 297 mV at fast (`q_swing_min_mv`), so the converter never sees 0.33 V.

The 6 µm pmos diode of the converter's mirror dropped 0.74 V at the balanced 180 µA at ss_bcs. oq_d rested at 0.40 V with the tail node at 0.23 V, so xoq_1 went into triode as it took the rest of the tail current, and oq_o peaked at 0.89 V, close to the threshold of the inverter behind it. bcs passives raise every tail current by 11% over typical (rppd sheet resistance 234 Ω against 260 Ω), which pushed the pair further into triode.

Widening the input pair does not help. At ±0.17 V a 12 µm pair at 400 µA steers 71% of the tail current against 70% for the 6 µm pair with the same mirror, because at 125 °C the devices stay in moderate inversion at any practical width, and its gate load on q stretched the delay until out1's high time spread from 161 ps to 225 ps. No simple pair of sg13_lv devices steers the whole tail on 0.17 V at 125 °C.

## Fix

The mirror pmos devices (xoq_p1, xoq_p2) are 10 µm in four fingers instead of 6 µm in two. oq_d now rests at 0.48 V at ss_bcs, the pair steers 69% of the tail current at ±0.17 V (63% before), and oq_o reaches 1.00 V. out1 swings from rail to rail on every cycle at every corner and crossing. Driven alone by a 1.9 GHz CML square wave at ss_bcs, the converter still gives full-swing pulses (278 ps high, 1.16 V peak) at 120 mV of differential swing, where the old one gave 140 ps and 1.02 V. At 80 mV the new converter gives 161 ps pulses and the old one gives none.

No device on clkp or clkn was changed, so the clock input load that the oscillator buffer sees is the same. An ac run of the cell alone gives 42.8 fF a side at tt, 39.9 fF at ss_bcs and 45.8 fF at fast, both before and after the change.

The wider mirror moves the converter's rising edge ahead of its falling edge, so out1 is high for 247 ps to 310 ps of its 526 ps period over the corners, against 77 ps to 293 ps before. Cell 2 counts correctly over that range. The modulus loop shortens from 397 ps to 391 ps at slow, and the clock to div_out delay from 867 ps to 778 ps.

The window for p changes that circuits/mmd.sp states still holds. With p moved 2.70 ns to 2.81 ns after the rising div_out edge, the alternating 21 and 26 run counts correctly at tt, slow, fast and the four crossings, and with p at 3.0 ns to 3.1 ns it miscounts at every one of them. The early end is the bench's own case (0.22 ns at fast and ff_wcs).

## Run

Bench `div` (benches/div.sp) at tt, slow and fast with signoff/lapel.toml, and at the four crossings with `make crossings CROSSINGS_BENCHES=div`, at commit 9bc6d34, schematic. The before figures at slow come from the same bench with the cell of commit 8ea09de. The pair's steering, the resting levels, the converter alone on a CML source and the late p (bench div's alternating run with an XSPICE delay between the toggle flop and the p buffers) come from hand runs that are not kept in the repository. The bench now prints out1's least and largest high time, its least peak and largest low level (`out1_high_min_ps`, `out1_high_max_ps`, `out1_peak_min_v`, `out1_low_max_v`) and `q_swing_min_mv`, so that a weak converter shows as a figure before it shows as a miscount. With tests/faults/mmd_modin_tied_low.patch applied the bench still counts 9 bad cycles at ratio 31 at tt, and divider_ratio_31 now reads missed on that count instead of not measured, because the modulus loop is read only when ratio 31 counts right.
