# Logic bench

The logic bench closes the loop model around the Verilated `lapel_top` and checks the start-up sequencer, the band search and the lock detector against the loop they control. Each case starts from reset with its own copy of the logic and of the model, so no case depends on another. The model is event-driven and the logic has no analog timing, so the bench runs once, at tt, from the parameter file `tests/cases/logic/params_tt.txt`, which is a copy of the file that bench model wrote at tt (its header names the run). Before the cases, `tests/rtl/lapel_top_reset_tb.sv` runs in Icarus with every file in `rtl/` and reports the outputs that are still unknown after reset.

`make logic` builds the bench and runs it into `build/logic`. Sign-off runs `benches/logic/run.sh` as a command bench with no corners, from the project root, in the run folder that `SIGNOFF_DIR` names. The script fails when the reset test does not compile, stops with an error or prints no count, and when the bench cannot read its parameters or stops with an error. Every case ends at a fixed simulated time.

## Cases

Channels are written through the registers (FRACTION_LOW, FRACTION_HIGH, then CHANNEL) as soon as the reset synchronisers have let go. A band passes when it is the band whose frequency at vmid is nearest the target, or one that is no more than a count (7.8 MHz) further, since the search resolves no finer. The midway channel lies halfway between the vmid frequencies of the two bands around N 25.6.

| Case | Stimulus | Checks |
|---|---|---|
| Reset to lock | N 24.96, 25.6, 26.24 and the midway channel | lock within 20 µs of reset and held 5 µs, cal_fail low, band |
| Unreachable channel | N 22 and 30 | cal_fail asserted within 40 µs and held, no lock in 240 µs |
| Pinned loop | every band at N 25.6 plus 10 MHz, whatever vctrl | no lock in 240 µs |
| Stopped reference | the reference stops 2 µs after lock at N 25.6 | loss of lock within 8 divider cycles of the last reference edge |
| Retune | CHANNEL writes from N 24.96 to 26.24 and back, in lock | relock within 20 µs of each write, band |
| Clock skew | the logic's reference clock delayed by 0 to 15/16 of a period in 16 steps, N 25.6 | lock on the right band at every skew, no loss in 2048 cycles of lock |
| Temperature ramp | reset and lock at -40 °C at the midway channel, then a ramp to 125 °C in 1 ms, and the same from 125 °C to -40 °C | lock held, vctrl inside its window |

## Figures

Each check prints a line that begins with `pass` or `FAIL`. The figures are printed as `name = value`.

| Figure | Meaning |
|---|---|
| reset_unknowns | outputs unknown after reset in Icarus |
| failures | failed checks |
| lock_time_us_<N> | reset release to lock |
| band_<N> | band in use at lock |
| unreachable_lock_reports_<N>, pinned_lock_reports | lock rises over the run |
| reference_stop_divider_cycles | divider edges from the last reference edge to the fall of lock |
| retune_relock_us_<N>, retune_relock_us | CHANNEL write to lock, and the longer of the two |
| skew_false_losses | falls of lock over every skew |
| temperature_reach_heating_mhz, temperature_reach_cooling_mhz, temperature_reach_mhz | least distance over each ramp, in MHz of the band's fit, between the oscillator's frequency and its value at either end of the control window, and the smaller of the two |

## Stimulus outside the model

The model offers none of the disturbances below, so the bench makes them itself.

- Skew and stopped reference. The logic sits behind a wrapper that delays the reference clock and the register port, or drops them. A delayed edge is applied at the model's first event after it falls due, which keeps its order against the divider edges. A stopped reference reaches the logic only, and the phase detector still sees it, so the divider keeps its locked rate over the few cycles counted.
- Pinned oscillator. Every band in the bench's copy of the parameters is given one frequency, with a slope of 1 Hz/V because the fit needs a rising curve.
- Temperature. The oscillator's drift is taken as a shift of every fitted curve by -8.8 MHz from -40 to 125 °C, the fall at vmid measured at tt on the earlier tank-on-vdd oscillator (design review, second review). The curves are shifted to the starting temperature for the search. During the ramp the drift goes in as the equivalent offset of the divider's mean ratio, first-order modulated onto p, which moves vctrl along the same path as a drifting oscillator would.

## Fault

`tests/faults/lock_detect_window_four.patch` widens the lock detector's window from one count each way to four. A loop pinned 10 MHz off then needs about 1600 reference cycles to leave the window and reads as locked, so the pinned case fails.
