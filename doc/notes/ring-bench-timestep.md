# Ring bench: time step and run length

The ring bench first capped its largest time step at 4 ps, because runs at 5 to 7 ps stopped with a time step too small, naming the regulator's bias node `vbn`. Since the regulator feeds `vbn` to its tail through a 20 kΩ and 0.5 pF low-pass, that bench, still with its copy of the divider's clock gates, ran to its end at 10.7 ps (tt, band 7, 0.32 V). The bench's bias diode now also carries the pump's 2 kΩ bias line and its decoupling on `vbn`. With the divider on `clkdiv` the step is held at 5 ps by the divider's own edges (see the note on the divider as the buffer's load). Where a ring cycle is shorter than 250 ps, the step is 1/50 of the cycle of a clock 7% above the one the run expects (35% for the first run at a level, which has less to go by).

Each run started from an operating point found by gmin stepping, about 600 Newton iterations, which cost as much as 150 time steps. The first run at each corner and temperature now writes its operating point with the ring kicked, and every later run starts from those voltages as `.nodeset` lines, which brings the operating point to about 5 iterations.

A run measured ten cycles from 4 ns, sized for the slowest corner at a fifth of a loose frequency ceiling, so most runs were two to five times longer than they needed. Started from its operating point with one stage kicked, the ring holds its frequency within 0.15% from its second cycle (tt, band 0, 0.39 V; VREG moves by 0.1 mV), so each run now measures three cycles from one cycle after its start. Its length comes from a guess of its frequency. Each band code adds the same bank capacitance, so the period is close to linear in the code (at ss -40 °C, 0.32 V, it steps by 0.223 to 0.246 ns from band to band), and two bands run at a level give the next one to a few percent; with fewer known, the typical curve is scaled by the nearest run. A run whose clock lies more than 7% from its guess (35% for a first run), or whose two halves differ by more than 1%, is repeated once, sized from what it found, and fails if it misses again.
