# Settling run too short

A 1 µs settling run of the behavioural loop with a 1 ns phase error ended with a lock error of 21.1 ps (12.8 ps rms) over its last 64 reference cycles, above the 20 ps limit. The oscillator phase had settled to within about 40 ps by 0.4 µs and then crept back by roughly 20 ps over the last 0.5 µs. That is the slow tail of the type-II loop, whose zero sits at 181 kHz (R1 C1 = 0.88 µs).

The settling run was lengthened to 3 µs, in line with the 2.5 to 3.5 µs that the plan expects. The loop then holds 20 ps from 0.875 µs on and ends at 2.79 ps.

Runs: hand runs of the settling deck for 1 µs (21.1 ps) and 3 µs (2.79 ps), behavioural stand-ins at tt, on the circuits of commit a077121, kept outside the repository.

The settling run of the two-run bench keeps 3 µs. At tt its loop of transistor blocks around the fitted stand-in held 20 ps from 0.875 µs on and ended at 3.88 ps (run settle of `signoff sim signoff/lapel.toml loop --corner tt`, commit a077121).
