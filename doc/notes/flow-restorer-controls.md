# Restorer controls settle too late for the detector tests

## What failed

The routed logic misses setup at the restorer's control outputs (`dcc_line_en`, `dcc_mux1_sel`, `dcc_mux2_sel`, `dcc_fine_load` and `dcc_half_step`) by up to 3.54 ns at the kit's slow corner and 0.66 ns at the fast corner. These 15 ports are the worst paths of bench flow at both corners, and every other sequencer path meets.

The constraints give the controls 1.5 ns from the sequencer clock's rising edge at its registers. Each detector test holds its controls for one sequencer cycle, the detectors settle within 6 ns of a control change, and one flop samples them on the falling edge, 8 ns after the rising edge. The detector inputs therefore arrive by 7.5 ns and keep 0.5 ns for their own path.

## Cause

`rtl/lapel_dcc_seq.sv` decodes the controls combinationally from its state. After routing at the slow corner, the worst path from each start register overruns the 1.5 ns as follows.

| Start registers | Slack at slow, ns | Slack at fast, ns | Used in |
|---|---|---|---|
| state | -1.62 | +0.16 | every test |
| cal_step | -1.81 | +0.08 | the path check |
| bc, bf | -3.54 | -0.66 | the path check, and the code's share in RUN |
| corr, code_q | -3.54 | -0.57 | the code's share in RUN |
| quarter, fine_step, trim | +0.04 to +0.80 | +0.84 to +1.15 | coarse and fine tests, trim |

The longest paths run through the code's shift-and-add product and the half-step to tap conversion. Bench duty runs the sequencer in Icarus with no logic delay, so it cannot show this. A test whose controls settle 1.6 to 1.8 ns late leaves the detectors that much less than their 6 ns at slow, and the path check samples `cal` with the least margin.

## Fix

Commit 52445a4 loads every control from a flop (`det`, `line_en`, `mux1_sel`, `mux2_sel`, `fine_load` and `half_step`). The sequencer's next state is worked out in one block, and each control is decoded from that next state and the incoming `code`, so it is loaded on the same edge as the state and changes on exactly the edge it changed on before. The product and the half-step to tap conversion now have a whole sequencer cycle. `code_q` is no longer needed, since the decode takes the code on the edge where `code_q` took it. The flops reset to the decode of TRIM.

`tests/rtl/lapel_dcc_seq_tb.sv` passes unchanged (1663 checks), as do the other tests and the logic bench. Bench duty was not run again.

## Run

Bench flow (`bash flow/run.sh`, no corners) at commit 3d63a60, through `signoff sim` with a copy of `signoff/lapel.toml` that holds bench flow, found the misses. The start-register slacks come from the same run's `6_final.odb` and `6_final.spef`, timed with `flow/constraint.sdc` in one OpenSTA session for each corner.

After the fix, `flow/run.sh` on its own was run on the logic of commits ccc4b6d and 5164e77 (figures in flow/README.md). At 5164e77 the controls meet their 1.5 ns with 0.57 ns to spare at slow and 1.06 ns at fast, worst on `dcc_det`, which the top gates with the sequencer's reset.
