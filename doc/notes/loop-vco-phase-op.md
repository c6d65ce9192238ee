# Behavioural oscillator phase at the operating point

The first deck of the behavioural loop took 35 s for 20 ns and printed a phase node of 1.6e15 V at the operating point. The phase integrator is a current source into 1 nF with a 1e15 Ω leak, and its current was gated by `u(time)`, which is already 1 at time 0. The operating point therefore drove the full frequency current into the leak.

The current is now gated by `time > 0`, so the phase starts at 0. The same 20 ns then took 4.9 s, and the phase grows by one volt a cycle as intended.

Run: a hand run of the stand-in loop before and after the change, behavioural stand-ins at tt, on the circuits of commit a077121, kept outside the repository.

The fitted stand-in of the settling run (`benches/loop/oscillator_phase.sp`) keeps the same gate.
