# Logic bench

The logic bench closes the loop model around the Verilated `lapel_top` and checks the start-up sequencer, the band search, the lock detector and the status that the restorer reports against the loop they control. Each case starts from reset with its own copy of the logic and of the model, so no case depends on another. The model is event-driven and the logic has no analog timing, so the bench runs once. It takes the parameter file `tests/cases/logic/params_tt.txt` for every case but the edge-band cases, which take `tests/cases/logic/params_slow.txt`, where the reach is least. Both files are copies of the file that bench model wrote at that corner, and each header names its run. Bench model fits across the control window only the bands that the loop locks in, so each file also holds the fits of the other bands, from the same run's oscillator deck run again for those bands. The edge-band cases need band 0 and band 15, and the least reach needs every band, so the bench stops with an error on a band that has no fit. Before the cases, `tests/rtl/lapel_top_reset_tb.sv` runs in Icarus with every file in `rtl/` and reports the outputs that are still unknown after reset.

`make logic` builds the bench and runs it into `build/logic`. Sign-off runs `benches/logic/run.sh` as a command bench with no corners, from the project root, in the run folder that `SIGNOFF_DIR` names. The script fails when the reset test does not compile, stops with an error or prints no count, and when the bench cannot read either parameter file or stops with an error. Every case ends at a fixed simulated time.

## Cases

Channels are written through the registers (FRACTION_LOW, FRACTION_HIGH, then CHANNEL) as soon as the reset synchronisers have let go. A band passes when it is the band whose frequency at vmid is nearest the target, or one that is no more than a count (7.8 MHz) further, since the search resolves no finer. The midway channel lies halfway between the vmid frequencies of the two bands around N 25.6.

| Case | Stimulus | Checks |
|---|---|---|
| Reset to lock | N 24.96, 25.6, 26.24 and the midway channel | lock within 20 µs of reset and held 5 µs, cal_fail low, band |
| Unreachable channel | N 22 and 30 | cal_fail asserted within 40 µs and held, no lock in 240 µs |
| Pinned loop | every band at N 25.6 plus 10 MHz, whatever vctrl | no lock in 240 µs |
| Stopped reference | the reference stops 2 µs after lock at N 25.6 | loss of lock within 8 divider cycles of the last reference edge |
| Stopped reference, status | the reference stops in the model for 2 µs, 1 µs after the restorer is ready at N 25.6 | STATUS lock and `dcc_ready`, `dcc_out_en` and `dcc_ready` low within 8 divider cycles of the last reference edge and for the rest of the stop, then relock within 20 µs of the return and ready again |
| Reference gap in a count window | the reference stops in the model for 100 ns or 3 µs, at 0.2 and 0.7 of each of the four count windows of the search at N 25.6 | lock on the nearest band within 20 µs of the return, held 5 µs, cal_fail low |
| Past an edge band's reach | slow parameters, a channel 5 MHz past band 0 at the top of the control window, the same with band 0 scaled about vmid to the least reach of any band (33.5 MHz), and 5 MHz past band 15 at the bottom (32.7 MHz of reach), then 2 MHz past band 0 and band 15 at the least reach with the count at its worst phase, each with the reference moved over one divider period in 8 steps | cal_fail asserted within 40 µs on the edge band and held at every phase, no lock in 240 µs |
| Repeated loss of lock | every band pinned 4 MHz above N 25.6 (inside the lock detector's bound), band 8 by override | lock reported twice, then cal_fail asserted and held with no lock to 240 µs |
| Retune | CHANNEL writes from N 24.96 to 26.24 and back, in lock | relock within 20 µs of each write, band |
| Retune with duty codes | restorer modelled, lock at N 24.96, then DUTY codes 5 to 11 one after another (400 ns each), a CHANNEL write to 26.24, the codes again after relock, a write back to 24.96 and the codes again | `dcc_out_en` and `dcc_ready` low within 8 reference cycles of each CHANNEL write and held low until lock returns, detection (`dcc_det`) again after each lock and before ready, `dcc_ready` and STATUS `dcc_ready` within 5 µs of each lock and held over the codes, and each code's duty within the restorer model's quantisation of code × 6.25% |
| Clock skew | the logic's reference clock delayed by 0 to 15/16 of a period in 16 steps, N 25.6 | lock on the right band at every skew, no loss in 2048 cycles of lock |
| Temperature ramp | reset and lock at -40 °C at the midway channel, then a ramp to 125 °C in 1 ms, and the same from 125 °C to -40 °C | lock held, vctrl inside its window |

## Figures

Each check prints a line that begins with `pass` or `FAIL`. The figures are printed as `name = value`. The whole bench takes about 9 s of CPU.

| Figure | Meaning |
|---|---|
| reset_unknowns | outputs unknown after reset in Icarus |
| failures | failed checks |
| lock_time_us_<N> | reset release to lock |
| band_<N> | band in use at lock |
| unreachable_lock_reports_<N>, pinned_lock_reports | lock rises over the run |
| reference_stop_divider_cycles | divider edges from the last reference edge to the fall of lock |
| stop_status_lock_divider_cycles, stop_status_ready_divider_cycles, stop_out_en_divider_cycles, stop_ready_divider_cycles | divider edges from the last reference edge to the fall of STATUS lock, STATUS `dcc_ready`, `dcc_out_en` and `dcc_ready` |
| stop_status_relock_us | the reference's return to lock, after the 2 µs stop |
| gap_100ns_relock_us, gap_3us_relock_us | the reference's return to lock, the longest over the window cases, or -1 when a case failed |
| past_reach_flagged_phases_band0, _band0_least, _band15, _band0_least_2mhz, _band15_least_2mhz | window phases, of 8, at which cal_fail was asserted and held on the edge band |
| past_reach_lock_reports_band0, _band0_least, _band15, _band0_least_2mhz, _band15_least_2mhz | lock rises over the 8 phases |
| repeated_loss_lock_reports | lock rises over 240 µs with the loop pinned 4 MHz off |
| retune_relock_us_<N>, retune_relock_us | CHANNEL write to lock, and the longer of the two |
| retune_ready_ns_<S> | lock to `dcc_ready`, where S is lock_24p96 (the first lock), relock_26p24 or relock_24p96 |
| retune_out_en_fall_ns_<S>, retune_ready_fall_ns_<S> | CHANNEL write to the fall of `dcc_out_en` and of `dcc_ready` |
| retune_unlocked_us_<S> | CHANNEL write to lock |
| retune_detect_period_<S> | DETECT period after the codes, in fine steps |
| retune_duty_pct_<S>_code<C> | duty of the restorer model at code C |
| retune_duty_error_pts | largest distance of any code's duty from code × 6.25%, or -1 when a segment failed |
| skew_false_losses | falls of lock over every skew |
| temperature_reach_heating_mhz, temperature_reach_cooling_mhz, temperature_reach_mhz | least distance over each ramp, in MHz of the band's fit, between the oscillator's frequency and its value at either end of the control window, and the smaller of the two |

## Stimulus outside the model

The model offers none of the disturbances below, so the bench makes them itself.

- Skew and stopped reference. The logic sits behind a wrapper that delays the reference clock and the register port, or drops them. A delayed edge is applied at the model's first event after it falls due, which keeps its order against the divider edges. In the first stopped-reference case the reference reaches the logic only, and the phase detector still sees it, so the divider keeps its locked rate over the few cycles counted. The other stops are made in the model (`Simulator::stopReference`), so the detector sees only divider edges and vctrl falls, as it would on the chip.
- Restorer. With the restorer modelled, the wrapper drives the sequencer's detector inputs from its line controls, as the sequencer's own testbench does (800 MHz word clock, 100 ps coarse cell, 200 ps one-shot, no settling time), and steps the output's Gray counter at each word clock edge while `dcc_out_en` is high.
- Edge band at the least reach. Band 0's measured curve at slow reaches 53.5 MHz up, so its whole curve (both ends and the gain at vmid) is scaled about vmid until it reaches 33.5 MHz, the least reach of any band in either parameter file (band 15 at slow), which is what the band search's failure limits assume. Band 15's own reach down at slow, 32.7 MHz, is the least down, so its scale is one.
- Count at its worst phase. A window's count reads the whole count just below or just above the band's frequency at vmid, depending on the window's phase. In the two cases 2 MHz past the least reach, the edge band's curve is moved by under a count so that vmid lies 0.1 of a count over a whole count (band 0) or 0.1 under one (band 15), and one of the 8 phases then reads 0.9 of a count toward the target. A limit taken from a reach 3 MHz larger leaves band 15's case unflagged at one phase.
- Pinned oscillator. Every band in the bench's copy of the parameters is given one frequency, with a slope of 1 Hz/V because the fit needs a rising curve.
- Temperature. The oscillator's drift is taken as a shift of every fitted curve by -8.8 MHz from -40 to 125 °C, the fall at vmid measured at tt on the earlier tank-on-vdd oscillator (design review, second review). The curves are shifted to the starting temperature for the search. During the ramp the drift goes in as the equivalent offset of the divider's mean ratio, first-order modulated onto p, which moves vctrl along the same path as a drifting oscillator would.

## Restorer model in the retune duty case

The restorer model is the one described above, with its word clock period taken from the channel (4 / (N · 125 MHz), 1282.05 ps at N 24.96 and 1219.51 ps at 26.24). The new period applies from the CHANNEL write. The duty at a code is the model's own reading of the sequencer's settings: the reset path delay (100 ps a coarse tap and 25 ps a fine load) less 12.5 ps when the half step is set, over the word period. It is read 400 ns after each DUTY write, long after the write has crossed into the sequencer's domain. This is the sequencer's arithmetic on ideal lines, not a circuit figure.

The bound on a code's duty error is 12.5 ps · (1/2 + code/32) over the period, 0.64 to 0.87 points. The setting is rounded to the nearest half step (12.5 ps), and the reset check places the period within half a half step, an error the code then scales by code/16. An error past the bound means that the setting is wrong by more than its resolution.

The case writes every lock, `dcc_out_en`, `dcc_ready` and `dcc_det` edge and every CHANNEL and DUTY write to `retune_timeline.txt` in the run folder (`SIGNOFF_DIR`, or the working folder when it is unset), one `name time value` line each. A `word_off` line at each CHANNEL write and a `word_on` line with the word period in ps at each lock rise give the word clock's stops and restarts. The retune run on transistors (benches/retune) reads this file.

## Fault

`tests/faults/lock_detect_window_four.patch` widens the lock detector's window from one count each way to four. A loop pinned 10 MHz off then needs about 1600 reference cycles to leave the window and reads as locked, so the pinned case fails.
