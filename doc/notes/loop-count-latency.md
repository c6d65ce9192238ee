# Divider count read at the wrong edge

With `circuits/mmd.sp` in the loop (every other block behavioural), `lapel_measure counts --latency 0` reported 6 count errors in 10 cycles. The divider itself was right. Every interval held exactly 16 + p oscillator cycles, where p is the code present just after the interval's opening edge and still present at its closing edge. The tool reads the code at the opening edge, before the modulator has moved on, so every cycle in which the code changed was counted as an error.

The transistor divider reads p late in the cycle that it sets, whereas the first behavioural divider took `div_out` from the first cell's modout and read every bit before that edge. `lapel_measure counts` now takes latency -1, which reads the code at the interval's closing edge, and bench `loop` uses it for its transistor runs. Its tests include data of either timing read at the other latency, which gives an error in every cycle. The settling run's feedback count follows the transistor divider's timing.

Runs: a hand run of the early-reference case with `circuits/mmd.sp`, tt (the failure), and hand runs of the early and late cases with every block as transistors, tt, which gave 0 errors in 20 cycles at latency -1, all on the circuits of commit a077121 and kept outside the repository. Bench loop's runs advance and retard are their committed form.
