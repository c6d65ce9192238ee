# Logic flow

The logic (`rtl/*.sv`, top `lapel_top`) is placed and routed by the stock OpenROAD flow in `$FLOW_HOME` for ihp-sg13g2. `flow/run.sh` runs the flow's own Makefile with `flow/config.mk` and `flow/constraint.sdc`, with its work folder in `$SIGNOFF_DIR/orfs`. It then times `6_final.odb` with the flow's extracted `6_final.spef` at the kit's slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty corners, one OpenSTA session for each corner (`flow/timing.tcl`), and reads the detailed router's DRC report and the last antenna check. Nothing that the flow writes is committed.

Bench flow runs the script through signoff, and `make flow` runs it alone into `build/flow`. The script stops with an error when the flow fails, when a report is missing or a number cannot be read from it, or when `check_setup` reports anything at either corner.

| Figure | Meaning |
|---|---|
| setup_slack_ns, hold_slack_ns | worst of the two corners, every path group (recovery and removal, path delays and ports included) |
| setup_slack_slow_ns and so on | the same at each corner |
| violations | drc_violations plus antenna_violations |
| drc_violations | entries in `5_route_drc.rpt` after the last router iteration |
| antenna_violations | net violations of the last `check_antennas` in `5_2_route.log` |
| electrical_violations | slew, capacitance and fanout violators at both corners (`report_check_types`) |
| cells, area_um2 | the final cell report less fill cells, and the design area |
| flow_minutes, flow_cpu_s | wall time and CPU time (user and system) of the flow's make |

## Clocks

| Clock | Defined on | Period, ns | Use |
|---|---|---|---|
| ref_clk | port ref_clk | 8.0 | reference, 125 MHz |
| div_clk | port div_clk | 4.16 | divider output, up to 240 MHz in band search |
| dcc_clk | Q of `dcc_clk$_DFF_PN0_`, ref_clk divided by 2 | 16.0 | duty-cycle sequencer, 62.5 MHz |

Clock uncertainty is 0.1 ns for setup and 0.05 ns for hold. `set_timing_derate -early 0.95 -late 1.05` applies to cells and nets at both corners. The tree builder of this OpenROAD builds `dcc_clk` from the divider flop's own output without trouble, so no buffer is placed after the flop for it.

## Crossings

`ref_clk` and `dcc_clk` come from one source and are timed together in full, so their synchronisers carry no exception. Every path between `div_clk` and the other two clocks must end on one of the registers below or start from a held bus, and keeps a bound of one divider period (4.16 ns, `set_max_delay -ignore_clock_latency`) with no hold check. A crossing that is not listed is timed as a synchronous path between unrelated periods and shows as a violation.

| Into | Registers | Kind |
|---|---|---|
| div_clk | band_search.window_sync[0], band_search.toggle_sync[0], lock_detect.gray_meta | synchronisers |
| div_clk | lock_detect.run_sync, modulator_active | cleared by loop_release |
| div_clk | from loop_integer and loop_fraction, to the modulator and `p` | channel held while the loop is released |
| ref_clk | lock_sync[0], modulator_ack_sync[0], band_search.ack_sync[0], lock_detect.div_meta | synchronisers |
| ref_clk | lock_status_sync, dcc_ready_sync | synchronisers, cleared by lock_status |
| ref_clk | from band_search.count and band_search.reference_gap | held once the window's acknowledge has fallen |
| dcc_clk | sequencer_lock_sync[0] | synchroniser |
| ports dcc_out_en, dcc_ready | from lock | gating toward the restorer |

Synthesis merges `modulator_sync` into the lock detector's `run_sync`, since both are set on `div_clk` and cleared by `loop_release`.

## Ports

Inputs are driven by sg13g2_buf_4 and every output carries 10 fF. Delays marked "registers" count from the mean clock arrival at the registers (`at_mean_arrival` of `/opt/signoff/sdc.tcl`), which the flow takes after the tree is built.

| Ports | Clock | Max, ns | Min, ns | Reason |
|---|---|---|---|---|
| reg_write, reg_address, reg_write_data | ref_clk, registers | 2.0 | 0.1 | host interface |
| reg_read_data, bias_en, pump_en, pump_hold, band, cal_fail | ref_clk, registers | 2.0 | 0.0 | |
| p | div_clk, port | settled 2.8 after the edge | changes 0.2 after it | window of `circuits/mmd.sp` |
| lock | div_clk, registers | 2.0 | 0.0 | |
| dcc_det, dcc_line_en, dcc_mux1_sel, dcc_mux2_sel, dcc_fine_load, dcc_half_step, dcc_trim | dcc_clk, registers | settled 1.5 after the edge | 0.0 | detectors settle within 6 ns and are sampled at 8 ns |
| dcc_out_en, dcc_ready, dcc_cal_fail | dcc_clk, registers | 2.0 | 0.0 | |
| dcc_cpi, dcc_crs, dcc_fine, dcc_cal | dcc_clk, registers | arrive by 7.5 | 0.5 | sampled on the falling edge |
| rst_n, dcc_count | none | 1.0 from the port | no check | asynchronous, `dcc_count` is a Gray count on the word clock |

## Settings

| Variable | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the SystemVerilog is read by the slang frontend built into Yosys |
| CORNERS | slow fast | the flow repairs both corners, with their stdcell Liberty in SLOW_LIB_FILES and FAST_LIB_FILES |
| CORE_UTILIZATION, PLACE_DENSITY | 35, 0.60 | |
| MAKE_TRACKS | flow/tracks.tcl | the platform's tracks miss the cell grid, so Metal1 to Metal5 take 0.48 µm in x and 0.42 µm in y |
| FASTROUTE_TCL | flow/fastroute.tcl | layer adjustment of 0.3 on Metal2 to Metal5 |
| CTS_CLUSTER_SIZE | 8 | the Liberty's fanout limit of 8 binds the tree's leaves |
| CTS_BUF_DISTANCE | 50 | at 100 the sequencer tree's root drove 16 buffers (doc/notes/flow-clock-root-fanout.md) |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | port budgets follow the built tree, so the constraints are read again with `clock_tree_built` set before timing repair and detailed placement |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.05 | |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| NUM_CORES | 2, or FLOW_THREADS | the machine is shared |

The platform finds no number after `-period` in this SDC, so abc runs with a delay target of 0, its most speed-driven setting. The flow's own last report loads both corners in one session, where a generated clock's latency can mix them, so the figures come from `flow/timing.tcl`. Both corners use the flow's one OpenRCX extraction with the platform's rules. The flow's `make lvs` is not used.

## Results

Each row is one run of `flow/run.sh` on a shared 8-core machine, the first through `signoff sim` (bench flow) and the others alone in a work folder of their own. Every run had no routing or antenna violation and no electrical violation at either corner.

| Logic | Setup slow, ns | Setup fast, ns | Hold slow, ns | Hold fast, ns | Cells (flip-flops) | Area, µm² | Flow CPU, s |
|---|---|---|---|---|---|---|---|
| 3d63a60 | -3.5435 | -0.6643 | 0.2051 | 0.0578 | 3890 (462) | 61,394 | 641 |
| ccc4b6d | -0.2843 | 0.2420 | 0.1983 | 0.0571 | 3355 (486) | 57,272 | 563 |
| trial, modulator in four pieces | 0.0386 | 0.2516 | 0.1961 | 0.0518 | 3332 (515) | 58,064 | 581 |
| 5164e77 | 0.0489 | 0.2544 | 0.1912 | 0.0522 | 3473 (489) | 58,545 | 621 |

Setup and hold are met at both corners from commit 5164e77. Bench flow through `signoff sim` at commit 7ad077c, which holds the same logic, gave the same figures in 546 CPU seconds, with the rows flow_setup, flow_hold and flow_violations met. The restorer's controls now leave the sequencer from flops (doc/notes/flow-restorer-controls.md), and the lock detector and the modulator were restructured for the 240 MHz divider clock (doc/notes/flow-divider-clock-paths.md). At 5164e77 the least setup slack at both corners is on the detector inputs into the sequencer's falling-edge flops (0.05 ns at slow, 0.25 ns at fast), which pass straight from the port to the flop. The divider clock's least slack is 0.30 ns at slow, on the lock detector's update and on `p[3]`, and the restorer's controls settle with 0.57 ns to spare at slow.
