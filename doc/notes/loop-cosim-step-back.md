# Icarus could not step back with ngspice

## What failed

The first feedback count of the settling run kept div_out high for 1 ns with a delay inside the Verilog (`#1000`). With a 200 ps maximum step, the settling run printed `Error: time reversal (...) in Icarus Shim VPI!` five times in 600 ns. A second version clocked the count from div_out through an XSPICE d_buffer of 1 ns instead, and its 20 ns start run printed the same error twice at 18.449 ns, which was the buffer's output time.

## Cause

d_cosim advances Icarus once a time point has converged, before ngspice has checked the step's truncation error, and Icarus cannot go back. When ngspice rejects such a point and retries an earlier time, the co-simulation is ahead of the circuit. Both delays put a co-simulation event at a time of their own, and the step back came at such a time. The modulator in the earlier loop runs, clocked from an analog crossing alone, never showed the error.

## Fix

A second comparator on the phase node, three cycles after the one that makes div_out, clocks the count through the same adc_bridge as div_out. Every input of the co-simulation now changes at an analog crossing. `run.sh` treats the message as a failed run, since an event that Icarus has already taken can be lost.

## Runs

Hand runs of the settling deck's start with a Verilog delay at a 200 ps step and with d_buffer, on the circuits of commit a077121 and kept outside the repository, both tt, transistor ref_buf, pfd, pump, bias_gen and loop_filter with the stand-in. No step back was seen after the fix, in any run at 12.5 to 200 ps steps.
