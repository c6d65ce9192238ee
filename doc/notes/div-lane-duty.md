# Lane clock duty falls to 38% at slow with a 3.8 GHz input

## What failed

Bench div2 at slow (ss, 1.14 V, 125 °C) reads 38.4% duty on the 1.9 GHz lane output, against 48.9% at tt and 48.4% at fast. With the 3.2 GHz of normal operation the same corner gives 45.2%. The 950 MHz word output stays within 48% to 50%.

## Cause

The TSPC core raises q two stages after the rising clock edge (precharged node, then the pmos of the output stage) but lowers it one stage after (the clocked nmos stack), so the high phase of q is short by one gate delay. At slow and hot the precharged node also droops by about 0.45 V during evaluation, through coupling from the falling q, which slows the next rising edge further.

## Status

Not fixed in this cut. The lane duty has no row in the specification. A fix would retime both edges of q through matched paths, or add a duty trim on the lane output.

## Run

Bench div2 (`benches/div2.sp`), schematic, on the circuits of commit a077121, and a sizing sweep around it whose script was not kept.
