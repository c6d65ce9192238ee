# div2_tspc output stage stuck, then skewed

## What failed

In the first div2_tspc the lane output stayed high at tt with 3.8 GHz in. The core toggled, but its q node only fell to 0.3 V to 0.5 V. After the core was mended, the out and outb drivers (a pass gate against an inverter, with weak cross-coupled inverters on the driver outputs) gave 61% duty on the lane output at slow and cold, against 49% at tt.

## Cause

The pull-down stack of the third TSPC stage was 1 µm wide, to slow the falling edge of q and balance the duty. It could not discharge q, loaded by the pass gate and the splitting inverter, within the 131 ps clock-high phase. The pass gate then added a delay that changed by more than 100 ps over the corners.

## Fix

The third stage stack is 2 µm. out is taken through two inverters and outb through three, and a cross-coupled pair between the two predriver nodes pulls the late one along. The out to outb skew is now under 10 ps at every corner.

## Run

Bench div2 (`benches/div2.sp`) at tt, slow, fast, slow-cold and fast at 1.14 V and 125 °C, schematic, on the circuits of commit a077121, and a sizing sweep around it whose script was not kept.
