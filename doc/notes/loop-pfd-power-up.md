# Detector up at power-up in the transistor loop

In the first 20 ns slice with transistor blocks, `up` went high within 0.3 ns of the start and stayed high until the first `div_out` edge at 5.7 ns. The pump sourced for that whole time, so vcp rose from the 0.509 V preset to 0.79 V before the loop had compared a single edge pair. The transistor ref_buf is AC-coupled and self-biased, so its output sits near its threshold (0.5 V) until the reference starts, and the detector sets up while its ref input rests at that level. An initial condition of 0 V on up and dn did not help, because the flop set itself again after release.

The bench now keeps the pump disabled through the first edge pair and enables it 1 ns after the first `div_out` edge. The phase error is set on the second edge pair, which is the first one that the pump acts on.

Runs: a hand run of the loop's start with every block but div2_tspc as transistors, tt, on the circuits of commit a077121, and two probe decks made from it, all kept outside the repository.

ref_buf has since been skewed to rest low (`ref-buf-rest-level.md`), and the pump is no longer held off. The settling run starts with the pump on at its operating point (`loop-model-agreement.md`), and the transistor runs start from the settling run's state between two edge pairs (`loop-ten-cycle-state.md`).
