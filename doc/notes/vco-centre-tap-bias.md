# Oscillator over the thin-oxide limit with its tank on vdd

## What failed

With the coil's centre tap on vdd and the tail current under the pair, the tank sat at vdd and peaked at vdd plus the single-ended amplitude. At tt, band 0, the largest voltage between two terminals of an sg13_lv device was 1.85 V at vctrl 0.3 V and 1.90 V at 0.9 V, between gate and bulk of the nmos varactors and between drain and bulk of the pair. The kit's limit is 1.6 V.

## Cause

Every device whose terminal sits on the tank sees the tank's peak over vss. Cutting the amplitude does not help enough. With the tail cut from 6 mA to 2.4 mA the fast corner still reached 1.67 V at band 0, while the slow corner at band 15 and vctrl 0.3 V kept only 36 mV a side and the cml buffer gave 0.05 V. At 2.4 mA the amplitude spanned 0.04 to 0.39 V a side over bands and corners, so a tank on vdd would need an amplitude loop. Even then it reaches 1.45 V at fast only with under 0.19 V a side, which costs about 9 dB of phase noise against the design below.

## Fix

The current now enters at the centre tap from a pmos source (xm7, 30 times a 200 uA diode, still fed by the nmos diode on ibias), and the pair's sources are on vss. The tank then sits at the pair's gate-source voltage, 0.49 to 0.68 V while oscillating, and the pair's peaks stay under 1.35 V. The pair was widened to 160 um (see vco-pair-width.md).

The nmos varactor step would fall under the control window at that common mode, so the varactors are pmos units with their gate on vctrl and their channel ends and well on a node coupled to the tank through 4 pF (6 times the inverted varactor). That node is biased one pmos gate-source voltage above vdd/2 by two diodes between equal 1 kohm resistors, so the c-v step stays at vctrl = vdd/2 as the threshold moves. The well rides the tank swing and peaks at 1.77 V over vss at fast. That is a well-to-substrate junction, not a terminal pair of the device.

The off bank switches have their ends pulled to vhalf (vdd/2 from a decoupled rppd divider) by the bit inverters, which are supplied from vhalf. The ends then swing between about 0.15 V and 1.3 V and stay reverse biased. C3 (1 pF of cap_cmim) is placed at the vctrl input. The buffer was re-biased as described in vco-buffer-gate.md.

## Results

Each figure is from one run a band and control voltage, started from the operating point with the control voltage behind 10 kohm of rppd. Frequencies were read after 65 ns. Reach at slow is from runs of 160 ns, and stress is over every band at 0.3 V, vdd/2 ± 0.05 V, vdd/2 and vdd - 0.3 V.

| Figure | tt | slow | fast |
|---|---|---|---|
| Lowest frequency (GHz) | 2.906 | 2.822 | 2.996 |
| Highest frequency (GHz) | 3.585 | 3.474 | 3.717 |
| Least band overlap (%) | 57.9 | 50.3 | 63.2 |
| Band step (%) | 0.96 to 1.46 | 1.00 to 1.47 | 0.95 to 1.46 |
| Gain at vdd/2 on the locking bands (MHz/V) | 160 to 190 | 163 to 187 | 161 to 193 |
| Reach from vdd/2 on the locking bands, up and down (MHz) | 45.3, 43.0 | 41.3, 39.8 | 51.4, 46.5 |
| Single-ended amplitude (V) | 0.48 to 0.58 | 0.41 to 0.52 | 0.54 to 0.67 |
| Differential amplitude (V) | 0.95 to 1.16 | 0.80 to 1.02 | 1.07 to 1.33 |
| Oscillator current (mA) | 6.7 to 6.8 | 5.6 to 5.7 | 8.1 to 8.3 |
| Buffer current (mA) | 1.95 to 2.07 | 1.53 to 1.66 | 2.44 to 2.57 |
| Largest terminal voltage (V) | 1.309 | 1.228 | 1.417 |
| Device and pair | buffer xm1, gate to bulk | buffer xd2n, drain to source | buffer xm1, gate to bulk |
| Largest in the oscillator alone (V) | 1.264, xsw2 gate to bulk | 1.187, xsw1 gate to bulk | 1.344, xm2 gate to source |
| Small-signal gm·Rp at band 15, vctrl 0.3 V | 2.95 | 2.18 | 3.79 |
| Start-up to 90% amplitude at band 15, 0.1 mV imbalance (ns) | 3.4 | 5.3 | 2.6 |
| Buffer output to div23_cml, least amplitude a side and common mode (V) | 0.373, 0.82 | 0.315, 0.81 | 0.417, 0.84 |
| vctrl load at vdd/2 with C3, oscillator stopped (pF) | 2.06 | 2.08 | 2.06 |

The locking bands are those that reach into 3.12 to 3.28 GHz. Over every band the reach at slow is 32.9 MHz up and 33.2 MHz down (band 15). The loop gain gm·Rp is the differential gain of the pair into the tank, read where its phase crosses zero with the loop broken at both gates. It is 2.28 at slow, band 15, vdd - 0.3 V. From a 10 mV imbalance, which the coil's 1.5 ohm halves turn into about 0.1 V of first swing, the slow corner reaches 90% of its amplitude at band 15 in 2.4 ns. With the kit's check switched on (`.param SWSOA = 1`), short runs at tt, slow and fast printed no excess after the initial transient solution, while the former circuit printed about 144000. The vctrl load falls to 1.56 to 1.72 pF at vdd - 0.3 V and rises to 2.29 to 2.31 pF at 0.3 V.

## Runs

Hand runs on the schematic, with decks that were not kept in the repository: the former circuit, the former circuit with a 2.4 mA tail, and the circuit of commit 76f7329 (every band at five control voltages at the three corners, longer runs for the reach and the start-up, the loop gain, `.param SWSOA = 1` on both circuits, and the divider load). Bench vco (`signoff sim signoff/lapel.toml vco`) gives the figures of the committed oscillator.
