# Oscillator gain follows the tank amplitude

## What failed

The gain at lock is 175 to 182 MHz/V at tt, 192 to 201 MHz/V at slow and 158 to 163 MHz/V at fast. The slow corner is 18% above the 170 MHz/V design value, outside the 15% the loop was planned for.

## Cause

The tank swing (0.4 to 0.7 V a side) is much wider than a MOS varactor's C-V step, so the large-signal gain falls roughly as the inverse of the amplitude. The amplitude follows the tail current, and bias_gen's 50 uA follows vdd over rppd, which is 14% low at slow and 17% high at fast. With the bias held at 50 uA the slow-corner gain at band 8 would be 14% lower. Reducing the varactor to center the spread on 170 MHz/V would drop the slow-corner reach below 39 MHz, so the varactor was sized to keep the reach.

## Fix

None in the oscillator yet. An amplitude control loop on the tail, or an oscillator bias that does not track vdd over rppd, would hold the gain within about 10% over corners. The loop model takes the gain per band and corner from the oscillator bench.

## Run

signoff sim signoff/lapel.toml vco at tt, slow and fast (kvco_lock_min_mhz_v and kvco_lock_max_mhz_v), and hand runs of band 8 at slow with the bias at 36, 50 and 60 uA (219, 196 and 159 MHz/V), schematic.

## Later

The figures above belong to the tank on vdd, measured with an ideal control source. The centre-tap oscillator's gain behind the filter is in vco-reach.
