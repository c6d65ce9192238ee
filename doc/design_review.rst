Design review
=============

The plan was reviewed before design work by reading it against the specification, with hand calculations and no simulation. Each finding below was shown with a failing case, and the plan was fixed before the blocks were designed. A second reading of the fixed plan found four more cases, listed after the first eight. The last column names the test or run of this project that covers the case, or says plainly that none does yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The first-cut loop (Icp 100 uA, R1 11 kohm, C1 80 pF, C2 3 pF, 150 MHz/V) gives 1.6 MHz of closed-loop bandwidth at typical and 1.2 MHz at the slow corner with the gain 20% low at N 26.24, below the 1.3 MHz floor. Raising the gain alone drops the phase margin to 48 to 50 degrees at fast, and the 8 MHz third pole needed C3 below the varactor load.
     - misses the bandwidth row
     - Gain 170 MHz/V within 15%, C2 2 pF, R3 40 kohm, C3 0.5 pF counting the varactor gates. Bandwidth is the closed-loop -3 dB bandwidth of output phase against reference phase.
     - Rows loop_bandwidth and phase_margin of bench model at every corner, from the block benches at that corner, at N 24.96, 25.6 and 26.24 with the band that the Verilated search chooses.
   * - The band search counted at ratio 16 over 128 reference cycles (15.6 MHz a count) and ended one-sided, leaving up to 54 MHz to the target at vmid against 45 MHz of reach at typical and 29 MHz upward at slow, so the control voltage rails on some channels (N 25.25).
     - blocks lock
     - Counts over 256 cycles (7.8 MHz), the band nearest the target chosen from the last residual, vmid at vdd/2, and a varactor that reaches 39 MHz each way at slow against 27 MHz needed.
     - The oscillator bench prints reach_up_mhz and reach_down_mhz at every corner. tests/rtl/lapel_band_search_tb.sv checks the band nearest the target at every band centre and 10 MHz either side, at the channel ends and midway between bands. The logic bench locks the Verilated search through the loop model at N 24.96, 25.6, 26.24 and midway between two bands, and the model bench's lock_time row covers the same channels at every corner.
   * - The CML first divider cell had the TSPC cell's single-ended ports, so the buffer's differential output and the CML bias went nowhere, and a CML output can't clock the TSPC second cell.
     - blocks lock
     - div23_cml has a differential clock, a bias input, CMOS-level control inputs and CML-to-CMOS outputs. The loop from cell 1 through cell 2 and back is timed at slow against one input period (263 ps at 3.8 GHz).
     - Bench div, rows divider_ratio_16 and divider_ratio_31 at 3.8 GHz at every corner.
   * - Duty quantisation was budgeted at 12.5 ps. With a 104.2 ps coarse cell the period of 47.98 fine steps reads 47, and code 9 gives 677 ps against 703 ps, so the linear error sum reached 59 ps (4.7 points).
     - misses the duty row
     - D = round(code*(2P+1)/32), REF to the detector flops through a MUX1 replica, and a one-step correction of the set and reset path offset.
     - The sequencer's arithmetic test over tau_c 83 to 125 ps and all seven codes (make test-rtl), and the duty bench's duty_accuracy row.
   * - The load trim loaded only the coarse cells, so the fine step stayed fixed while tau_c moved, and at trim code 3 the duty error reached 71 to 78 ps.
     - misses the duty row
     - Each fine cell carries a quarter of the coarse trim load on the same code.
     - The duty bench's case at each trim code, which runs in make duty-sweep outside sign-off: at tt the four codes gave 1.10 to 2.55 points (doc/notes/duty-sweep.md). Slow and fast are not run.
   * - The lock detector declared lock on four equal 64-cycle windows, so a loop pinned 10 MHz off read as locked, and a missing reference froze the status.
     - false status
     - A running reference-minus-divider count, lock after 256 cycles within one count, loss at two, and loss at once when the reference stops.
     - The logic bench (loop pinned 10 MHz off, two unreachable channels with cal_fail, a stopped reference) and tests/rtl/lapel_lock_detect_tb.sv. The plan's 256-cycle window still read the pinned loop as locked, so the window is 768 cycles (doc/notes/logic-lock-window.md).
   * - The start-up sequencer searched only after reset, so a retune across the channel range lost lock for good.
     - blocks requirement 4
     - Return to the band search on a channel write and on loss of lock, and re-detect the duty after the loop regains lock.
     - The logic bench's retune from N 24.96 to 26.24 and back (relock in 15.6 us each way at tt) and tests/rtl/lapel_top_tb.sv. The duty sequencer's re-detection on a rising lock input is in its own test. The duty-code retune run is not built yet.
   * - The closed transistor loop runs 2.5 to 3.5 us at 50 steps a cycle, so the per-corner limit and the 30-minute aim of CI had no margin.
     - CI time
     - Time a 20 ns slice first, keep the settling run on transistors only where it takes under 20 minutes a corner, and plan the two-run path for slow and fast.
     - The slice timing in the loop timing note, and the loop bench's cpu_s figure at each corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The band is chosen at one temperature and the loop must hold lock as the chip heats or cools over -40 to 125 C. The plan left 12 MHz of reach beyond the 27 MHz that half a band step and one count need.
     - may lose lock
     - The oscillator's drift was measured before any fix: at tt, the band chosen at -40 C falls 8.8 MHz at vmid at 125 C, and the band chosen at 125 C rises 8.6 MHz at -40 C. The worst case needs 35.8 MHz from vmid, and the reach left beyond it is at least 14 MHz at tt. The band search must still budget the drift.
     - Hand runs of the oscillator bench at tt with the temperature set to -40 and 125 C. The logic bench locks at one end of the range, ramps the oscillator's drift to the other in 1 ms and holds lock with 21.8 MHz of reach left. It takes the drift measured on the earlier tank-on-vdd oscillator, because the present oscillator's drift has not been run, and that stands in the pending list.
   * - In lock at a fractional channel, divider edges move by up to 0.64 ns around a static offset of 0.96 ns. A skew of about 1 ns between the reference and divider clock paths puts the detector's sampling instant in that span, so a divider cycle sees no reference edge and a later one sees two, and the count drifts until loss of lock is declared.
     - false loss of lock
     - The reference edges are to be counted in a Gray counter on the reference clock, synchronised to the divider clock and subtracted there, and tested with the skew between the clocks swept.
     - The logic bench sweeps the skew between the logic's reference clock and the divider clock over one reference period in 16 steps, with lock on the right band and no false loss at every step, and tests/rtl/lapel_lock_detect_tb.sv sweeps it in 250 ps steps.
   * - At the 50% code the output falls at kT + L + T/2, where REF has no edge, so a flop that compares the output with REF reads a level set by the insertion delay and answers alike for 48% and 52%.
     - misses the duty row
     - With the output held low, the sequencer steps D around one period and compares the reset pulse with the next set pulse at the output flop, correcting only offsets above half a fine step.
     - The sequencer's calibration state, run by bench duty at every corner, where duty_accuracy is met on the schematic. The correction is measured at one period and applied to every code, so short codes are over-corrected at tt, and this stands in the pending list.
   * - At tau_c 122 ps, mismatch splits the period reads between 40 and 41 fine steps, so D jumps by one fine step (30 ps) at the 50% code and the sigma reaches about 1.2 points.
     - misses the sigma row
     - A switched load of half a fine step on the matching line, with D computed in half steps.
     - Built into the first-cut restorer and its sequencer. The mismatch bench of the duty_sigma row is not built yet, and the case stands in the pending list.

Review of the first landing
---------------------------

The landed netlists, benches and notes were read against the specification, with short runs at tt where a reading needed a number.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The reset path of the restorer swallows the one-shot pulse. At tt, trim 0, code 5 with two fine loads, the pulse narrows from 182 ps at the one-shot to a 1 ps runt at the output flop's reset, so the output is set once and never reset.
     - blocks the duty rows
     - Carry an edge, not a pulse, down the set and reset paths, and make the reset pulse locally at the output flop, self-timed and ended by the flop's own state.
     - Done: dcc_outff fires a small reset flop on the reset line's rising edge and clears it from its own output. benches/dcc/paths.sp carries an edge to set and rst at the shortest and longest setting at each trim code (run at tt, slow and fast). At fast, trim 3, the longest setting loses its reset edge, a setting that the trim search does not reach there, and this stands in the pending list. The other taps, load counts and half-step settings are not run as a table. Bench duty at every corner.
   * - The calibration state cannot tell a missing reset from a late one, so with no reset it walks to its lower end and raises ready on a stuck output.
     - false ready
     - Detect that the reset was seen, and raise ready only after the output has been seen to toggle at the coded setting.
     - Done in the sequencer: a walk that reaches its lower end without seeing the reset raises cal_fail, and ready waits for the output's counter to change. The sequencer test has a stuck output and a reset path stuck low, and bench duty fails on cal_fail.
   * - REF and REFB keep toggling at the unselected mux inputs during generation, which moved the set pulse width between 59 and 117 ps.
     - duty error
     - Hold REF and REFB low while the restorer generates.
     - Done in dcc_div2. Bench duty prints the least and largest pulse widths at the output flop's set and reset inputs over every code window (at tt 287.9 to 293.2 ps and 286.4 to 297.9 ps).
   * - The duty bench's 20 ps maximum step moved a tap by 13.8 ps and the reset by 19 ps against a 10 ps run.
     - false figures
     - A convergence run at each corner, and the bench run at the step that passes it.
     - A run at tt only (doc/notes/duty-step-convergence.md): 10 ps misses the 1 ps criterion against 5 ps by about 3 ps on tap 14 and rst, and 5 ps costs more CPU than sign-off allows, so the bench runs at 10 ps and the miss stands in the pending list.
   * - The varactors' control node has no RF ground, so vctrl carries 178 mV peak to peak at twice the oscillator frequency behind R3, and the oscillator ran 19 to 26 MHz faster in the loop than on its bench with an ideal control source.
     - wrong gain and range
     - C3 is a cap_cmim of about 1 pF inside the oscillator at its control input, R3 is 10 kohm, and bench vco drives vctrl through the loop filter with the bias from bias_gen and the buffer loaded by dividing div23_cml and div2_tspc.
     - Bench vco at every corner, and the loop bench's fit_error_mhz (run start against the fit from the same corner).
   * - The ten-cycle transistor runs started from a vctrl moved by the start run's frequency error, a state that no loop reached, and correction_sign compared the early run with the late one, which cancels a common drift.
     - figure does not show what it names
     - The ten-cycle runs start from the settled state. A third run with no offset gives the drift, and correction_sign is 1 only when the early run raises vctrl and the late run lowers it, each against the drift run.
     - Bench loop prints drift_mv, response_advance_mv and response_retard_mv at every corner. These runs still release the pump 1 ns after the first div_out edge, and the pump's up current takes about 60 ns to come up at slow, so the responses are made with a pump still settling. That stands in the pending list (doc/notes/loop-model-agreement.md).
   * - The tank was centred on vdd and peaked at 1.85 V at tt, so the pair's drains, the varactor gates and the off bank switches passed the kit's 1.6 V safe-operating limit.
     - reliability
     - The current source is on top, into the coil's centre tap, with the NMOS pair's sources at ground, so the tank sits near the pair's gate-source voltage (0.5 to 0.68 V). The varactors are pmos units with the gate on vctrl and the channel and well on a node coupled to the tank through 4 pF, the off bank switch ends sit at a decoupled half supply, and the buffer's input is biased at 0.7 vdd behind a smaller coupling cap. The worst pair is 1.42 V at fast (gate to bulk of the buffer's input pair, hand runs).
     - Row oscillator_stress at every corner, from the stress measure of bench vco over every band and both ends of the control window.
   * - Every oscillator run started with an ideal 2 mA, 100 ps current kick across the tank, so an ideal source sat inside the oscillator and the start-up margin was never shown.
     - ideal source, unshown margin
     - The tank starts from initial conditions with a small differential imbalance, in the oscillator, pump and loop benches.
     - Bench vco prints startup_ns and loop_gain at every corner.

The lesser observations of the same review, and what covers each:

- The spur run loaded vctrl with 0.2 pF. Bench pump now loads it with the oscillator's own c3 and a cap for the varactors' mean load while oscillating (0.92 pF, from the model bench's control_load run at tt). Row reference_spur at every corner, -64.1 dBc at tt (`signoff sim` of bench pump, 2026-12-21).
- The early end of the p window in circuits/mmd.sp was not exercised. The divider bench's alternating case now sets p through one gate after the toggle flop, so at fast p moves 0.21 ns after div_out rises, and every count over the case is right (`count_err_alt` 0 and `p_update_ns` 0.21, `signoff sim` of bench div at fast, 2026-12-21). The later end (2.8 ns) is not exercised.
- The duty budgets summed exactly to their limits. The plan's budget keeps 20% margin. No run covers the budget as such, and row duty_accuracy judges the sum.
- The sequencer sampled the detector outputs with one flop. Every detector and the output's counter now pass two flops in `lapel_dcc_seq` (a falling-edge and a rising-edge stage), exercised by the sequencer's own test and by bench duty.
- The measured tau_c/tau_f at tt was 4.4. The fine cell now carries the coarse cell's stages and trim loads, and the ratio is 4.06 to 4.25 at tt over the trim codes (doc/notes/dcc-fine-trim-tracking.md). The half step has not been measured again.
- One duty case took over 12 minutes of CPU. Bench duty runs one case a corner, and the longer cases are in `make duty-sweep`. The whole sign-off run still exceeds its CPU allowance, and that stands in the pending list.
- duty_sigma was listed twice in the pending list. It is listed once.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With the current source on top the tank's common mode is the pair's gate-source voltage, about 0.5 V, so an NMOS varactor with its gate on the tank has its C-V step below the 0.3 V end of the control window, and the gain at vmid collapses.
     - blocks lock
     - The varactors are AC-coupled to the tank. Their gate is on vctrl, and the coupled channel and well are biased one pmos gate-source voltage above vdd/2 by two varactor-sized diodes between 1 kohm resistors, so the C-V step sits at vdd/2 and follows the threshold.
     - Bench vco: gain and reach at vmid at every corner, and row oscillator_stress.
   * - The off bank switches stay over 1.6 V whatever the tank's common mode while their ends are pulled to vdd, because the ends follow the tank through the bank capacitor.
     - reliability row
     - The off switch ends are biased from a decoupled half supply.
     - Row oscillator_stress at every corner.
   * - The restorer keeps a pulse-width window even with edge-carried paths, because the output flop's data is tied high and a reset formed from the reset line's level fires again at the next set. A 50% input at slow, trim 0, shows it at codes 5 and 11.
     - misses the duty row at codes 5 and 11
     - A one-shot of exactly three coarse delays, a local reset armed on the rising edge of the reset line, and a reset that also clears the flop's second stage.
     - benches/dcc/outff.sp holds each line high across the other's edge at code 5 and code 11 spacings at tt. The 50% case at codes 5 and 11 is in make duty-sweep and has run at tt only (1.92 points), not yet at slow, which stands in the pending list.
   * - Ready can never rise at N = 26, where the word clock is exactly 13 sequencer periods and a synchronised sample of the output reads the same level every cycle.
     - blocks requirement 4
     - A two-bit counter clocked by the output, synchronised, and a change of its state required.
     - dcc_count and the sequencer. The sequencer test raises ready with the output at exactly 13 sequencer periods (N = 26), at N = 25 and at N = 24.96, from several phases. The retune run at N = 26 is not built yet.
