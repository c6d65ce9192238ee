# Pump fault stopped the model bench instead of failing its row

The pump fault (tests/faults/pump_output_mirror_halved.patch) must fail row loop_bandwidth. In the run of `.ci/run` at commit d8a58b1 (2026-12-21) bench model stopped at every corner in its pump run, with `measure t_dn_rise when(WHEN) : out of interval`, so the row had no value and the fault check failed.

## Cause

benches/model/pump.sp measures the detector's overlap at lock over cycles 3 and 4 of a 36 ns run that starts at 2 ns. The divider edge lags the reference by the bleed's share of the period, 12 µA against the up current. With the up current halved the lag doubles to 2.0 ns, and the fourth dn edge falls at about 36.2 ns, after the end of the run.

## Fix

The run lasts 40 ns, which leaves room for a lag of up to 3.7 ns. With the fault applied, bench model then printed a bandwidth of 0.817 MHz at tt and 0.796 MHz at slow, under the row's 1.3 MHz (`signoff run signoff/lapel.toml --only faults` on a clean clone of commit 4a0d84b, 2026-12-21). That run had not reached fast, nor the unpatched reference runs, when it was stopped, so the unpatched figures with the longer run have not been read.
