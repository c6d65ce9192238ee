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

Review of the third landing
---------------------------

The landed design was read block by block and its sign-off run repeated on a clean clone of commit b88b791 (schematic with estimated wire loads). The loop's linear figures were recomputed from the model bench's parameter files by a separate calculation and agreed within 0.01 MHz and 0.1°.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Sign-off could not grow into the rest of the specification. The clean-clone CI of b88b791 took 75 minutes on 8 cores and 304 minutes of CPU, of which bench duty took 107 for 580 ns of the restorer a corner, and the oscillator's full band sweep ran four times a corner. Ten mismatch samples from reset would have added about 4.7 hours.
     - blocks duty_sigma and the layout's rows, and a 2-core CI
     - One-cycle restorer tests, each bench running only the block runs that its own figures need, and budgets by bench in the plan's sign-off row.
     - One-cycle tests cut bench duty to about 420 ns of simulated time and 17 to 18 minutes of CPU a corner (doc/notes/duty-path-correction.md). The full band sweep runs once a corner, in bench vco. Bench model runs every band at vdd/2 and fits only the bands that the loop locks in, bench loop's call of it fits the one band nearest its target, and the pump fault reruns the smaller bench model (doc/notes/model-oscillator-runs.md). The README gives each bench's CPU at each corner from the clean-clone CI.
   * - A stopped reference left the status register reading locked and the restorer ready, because the status lock bit passes a synchroniser on the reference clock and the restorer's sequencer runs on the reference halved.
     - wrong status in a fault
     - The lock detector keeps a second copy of lock, lock_status, that clears the status register's lock and restorer-ready synchronisers as soon as the divider-domain lock falls. The restorer's out_en and ready leave the top gated by the divider-domain lock, so they fall without the sequencer's clock.
     - Bench logic, case of a reference stopped 2 µs after ready: the STATUS lock and restorer-ready bits, out_en and ready each fall 6 divider cycles after the last reference edge and stay low through the stop, and the loop relocks 15.59 µs after the return. The top's Icarus test reads STATUS with the reference stopped.
   * - The band search flagged a failed calibration only when the last count missed by more than a band step (about 38 MHz), while the measured reach at slow is 28.7 MHz up, so a channel 29 to 38 MHz past the fastest band pinned the loop short with no failure flagged, and lock rose and fell.
     - wrong status at the range's edge
     - The edge bands fail when the shortfall exceeds the least reach over the corners less one count (33.48 MHz up and 32.72 MHz down, both at slow, from the settled oscillator read). A second loss of lock on the same band with no channel write ends in the failed state, unless lock has held for 65536 reference cycles (524 µs) in between.
     - Bench logic with the slow corner's parameter file (tests/cases/logic/params_slow.txt, from bench model at slow): channels 5 MHz past band 0 and band 15, and band 0 scaled to the least reach, each at 8 phases of the count window, fail calibration at every phase with no lock in 240 µs. A loop pinned 4 MHz off reports lock twice and then holds the failed state.
   * - A reference stop of over about 3 µs during a count window saturated the divider-domain count, so the search ended at the slowest band and recovery took about 46 µs.
     - slow recovery
     - A window in which the reference misses an edge is abandoned and counted again (finding 33 below).
     - Bench logic, stops of 100 ns and 3 µs at 0.2 and 0.7 of each of the four count windows: every case relocks on the band nearest the target 9.4 to 17.3 µs after the reference returns. On the earlier logic 6 of each 8 failed.
   * - At ss with bcs passives the divider miscounted on every output cycle at 3.8 GHz, because the CML-to-CMOS converter of div23_cml gave narrow, low pulses. At slow and cold the divider bench's alternating run did not converge at its operating point.
     - range at a corner crossing
     - The converter's pmos mirror is 10 µm in four fingers in place of 6 µm in two, because its drop, not the input pair's current, took the pair's headroom (0.74 V at ss with bcs passives). The clock input load is unchanged. The divider bench starts each run from zero with a 0.5 ns supply ramp and counts from the third output cycle (doc/notes/div-converter-mirror-headroom.md, doc/notes/div-bench-operating-point.md).
     - `make crossings`: bench div counts right at ratios 16 and 31 and in the alternating run at all seven corners, ss with bcs passives and slow and cold included (commit 9bc6d34, doc/notes/crossings.md). Rows divider_ratio_16 and divider_ratio_31 at every corner.
   * - Bench vco read each frequency 4 to 5.5 ns after start-up, while the coupled varactor nodes and vctrl settle with a 27 ns time constant, so frequencies read up to 12 MHz high, and the model's gain came from the same read.
     - figures biased
     - Bench vco first runs band 7 at vdd/2 for 200 ns, and the offset that the settled run shows on vctrl and the coupled varactor nodes at the read becomes their initial condition in every later run, trimmed per band by short runs of bands 0 and 15. Each frequency is moved to the set control voltage along the band's slope against the varactor bias. Bench model reads every band at vdd/2 after a 100 ns settled run (doc/notes/vco-control-settling.md, doc/notes/model-oscillator-runs.md).
     - Bench vco prints settled_ghz and settled_error_mhz, the short read against the 200 ns run at one band a corner: within 0.6 MHz at every corner in the runs recorded in doc/notes/vco-control-settling.md. Hand 200 ns runs at the ends of the bank agreed within 0.86 MHz. The bank switch nodes and the tail bias filter are not preset.
   * - The ten-cycle runs did not start in a steady state: the reference buffer's period was still 8.032 ns in the first cycle, and the pump was released after the first div_out edge and came up over 40 to 60 ns at slow. The drift run moved vctrl by -35 mV at tt.
     - weakens correction_sign
     - The settling run prints every node of ref_buf, bias_gen, pfd, pump and loop_filter that holds state, and the ten-cycle runs take them as initial conditions with the pump on, go on from one of its last edge pairs with the reference at the same phase, and load the modulator's state from it. No node is moved by the fit's error.
     - Bench loop prints ref_period_error_ps (0.08, 0.39 and 0.11 ps at tt, slow and fast) and drift_mv (-5.9, +3.7 and -18.0 mV) at commit f6b11f7 (doc/notes/loop-ten-cycle-state.md). drift_mv misses the 10 mV aimed at at fast, because the transistor oscillator's own slow nodes are still settling over the ten cycles, and that stands in the pending list with its attempts.
   * - The restorer's path check turned on about 11 ps of margin, and its correction, measured at one period, was applied to every code, so every code read 0.4 to 1.1 points low at tt and the worst read 3.39 points at slow.
     - duty_accuracy margin
     - The check's result is kept in quarter steps and folded into the period, D = round(code (4P + 2 + C) / 32) half steps by shifts and adds, so the correction at code c is c/16 of the one measured at one period. The check walks six half steps each way, since a mismatch sample needed more than four (doc/notes/duty-path-correction.md, doc/notes/duty-cal-reach.md).
     - Row duty_accuracy: bench duty read 1.61, 2.06 and 0.90 points at tt, slow and fast on the schematic at commit 96e8413, under the 3 points asked before the core is drawn. The sequencer's Icarus test models the reset path's lateness as a share of its delay. Codes 10 and 11 still read 1.3 to 2.1 points low at tt and slow.
   * - Bench duty at ff, 1.14 V and 125 °C ended in its fail state with no output, because the reset line lost its pulse at the longest settings, which the path check reaches.
     - no output at a legal operating point
     - dcc_mux4 drives its output stage through two small inverters, so its heavy node sees a quarter of the load. Every gate-cap trim load is split into nmos and pmos halves, so both edges see about the same load. The fine cell's output holds a pulse high until its own delayed output has risen, so a narrowed pulse leaves it at full swing (doc/notes/dcc-reset-pulse-crossings.md). Each addition sits in a cell that both paths pass through.
     - benches/dcc/paths.sp has no missing edge at tt, slow, fast and the four crossings (commit ce7f417). `make crossings` runs bench duty at ff, 1.14 V and 125 °C (1.23 points, ready at 144 ns) and at ss, 1.14 V and -40 °C (2.84 points, ready at 160 ns), commit 96e8413. At ss, 1.14 V and -40 °C the lines reach the output flop wider than the plan's window, which stands in the pending list.

The lesser observations of the same review, and what covers each:

- The bench scripts hold much shell arithmetic, and one run helper is copied into several scripts. Bench duty_mismatch is a case of benches/duty/run.sh rather than a copy of it. The other scripts have not been reworked, and their arithmetic has no known-answer tests of its own.
- The divider fault was caught by a failed measure. Bench div now reads the modulus loop only when ratio 31 counts right, so under the modin fault it prints count_err_31 = 9 and the row fails on its figure (commit 9bc6d34).
- The lock time is 16.6 µs at every corner because four fixed count windows and the lock wait set it. This is by design, 17% inside the limit, and the model's lock_time row covers it.
- The pump's flicker dominates the jitter estimate, and its mirror gate has no RC filter. The pump has not been changed, and the jitter row is met at every corner.
- The restorer's lines at ff, 1.14 V and 125 °C are mended (finding 34). The centre-tap oscillator's drift over temperature has not been run, which stands in the pending list.
- Design notes cited hand runs by folders outside the repository. Each note now names the deck, bench or make target, the corner and the commit, and says plainly where a hand deck was not kept.

Review of the plan's third revision
-----------------------------------

The changes to the plan after the third landing (one-cycle restorer tests, the timing core judged alone, the lock and band-search rules, the sign-off budget) were read by hand calculation, with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The first budget (4 hours of CPU, 20 minutes a run, 45 minutes of CI) could not hold, since one-cycle tests leave about 260 ns of codes after ready and ten mismatch samples of about 160 ns need about 2 hours between them.
     - CI over its limit
     - Budgets rebuilt from the measured cost per simulated ns: duty 25 minutes a corner, a mismatch sample 10, loop 20, model and vco 8, about 5 hours in all, and CI within 60 minutes on 8 cores. CI needs its 8 cores.
     - The README's table of CPU by bench and corner from the clean-clone CI of this landing.
   * - The band search's count can be a whole count (7.8 MHz) off with the window's phase, so a shortfall test against the reach let a channel 5 MHz past it through on about 30% of phases, and lock then flapped.
     - wrong status at the range's edge
     - The shortfall test allows one count. The plan words the test as the shortfall less one count against the reach, which still lets that channel through at most phases, so the logic tests the shortfall against the reach less one count. The lock detector's bound at the edge bands (7.4 to 9.7 MHz for a 768-cycle window) is stated in rtl/lapel_lock_detect.sv.
     - Finding 23's cases, run at 8 phases of the count window.
   * - The status register's restorer-ready bit was a copy on the reference clock, so with the reference stopped it still read ready.
     - wrong status in a fault
     - It is cleared from the falling divider-domain lock with the lock bit.
     - Finding 22's case reads both status bits.
   * - The timing core as first cut held the matching line with its MUX1 and MUX2 replicas while its fine line started after the real MUX2 outside the core, so a core bench that drives both line inputs a code's share apart would see two mux stages on the set side alone and read 8 to 11 points low.
     - blocks the layout's row
     - Cut the drawn core at matched points: MUX1 and MUX2 beside their replicas, or the matching line starting after the MUX2 replica.
     - Nothing yet: the timing core is not drawn, and its configuration with row core_duty is not built. Both stand in the pending list.
   * - Abandoning a count window only when the count saturates let short stops through: a 100 ns stop adds 18 to 23 counts and one missed reference period 1.4 to 1.9.
     - wrong band after a reference glitch
     - The divider domain watches a reference toggle through two flops, and a window with two divider cycles in a row that see no reference edge is abandoned and counted again. A search that abandons 15 windows fails. Below about 187 MHz of divider clock (bands 14 and 15) a single missed edge is not always seen, and that window reads 1.4 to 1.9 counts high (doc/notes/logic-count-gap.md).
     - Finding 24's cases, and the band search's Icarus test with one missed edge and with stops of 100 ns and 3 µs.
