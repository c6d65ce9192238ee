# REF and REFB toggled during generation

## What failed

During generation the set pulse in the duty bench came every 2.5 ns and was 91 ps wide, alternating between 59 and 117 ps without the half step, against 136 ps every cycle with the same setting and quiet controls.

## Cause

The divider kept running while the restorer generated, so REF and REFB toggled at the unselected inputs of MUX0 and its replica, and every other edge on the paths met a disturbance at the REF rate.

## Fix

dcc_div2 has a `det` input. The first stage of each output buffer is a NAND of the flop output and `det`, so both outputs are held low while `det` is low. The two gates are identical, so REF and REFB stay matched. REFB rises 1247.6 ps after REF at tt, against 1248.0 ps before the change, and with `det` low both outputs stay under 1 mV.

## Run

Hand run of benches/dcc/div2.sp at tt, schematic. The failing figures are from the review of the first landing.
