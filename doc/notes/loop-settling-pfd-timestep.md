# Settling: the transistor PFD behind a behavioural feedback edge

The design aid's behavioural loop with the transistor PFD (`python3 -m benches.behavioural --corner tt --stage pfd`) stopped at 85.3 ns with a time step too small at `xpfd.up_top`, on a feedback edge from a tanh source. That run was made with an earlier netlist of `blocks/pfd.sp`, whose deck still carried the kit flip-flop cells of the first PFD. The same deck rebuilt with the present PFD (same arguments, 100 ns, trap, 4 ps largest step) reaches its end, so the stop was not reproduced and its cause in the earlier netlist could not be traced.

The settling deck does not drive the PFD from ideal sources in any case. The behavioural divider's tanh edge goes through 1 kΩ and 10 fF (10 ps) and then a kit `BUFx2_ASAP7_75t_R` on the full supply, so `fb` reaches the PFD with a real cell's edge, and `ref` comes through the two kit buffers of the transistor loop. An estimated 25 ps for this drive is taken off the divider delay in the behavioural phase.

A settling run with a 10 ps largest step stopped at 65.1 ns, 0.1 ns after the release, with a time step too small at `ibias`, the pump's bias input. This is the same limit as in the ring bench's and the regulator's notes (the bias network stops trap runs with steps above about 5 ps), so the settling run keeps the loop bench's 4 ps step although no 3 GHz node is simulated.
