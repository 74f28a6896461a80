# Ring bench: the divider as the buffer's load

The ring bench loads `clkdiv` with the divider block itself, at N = 12 and held in reset, and meeting that took three fixes.

With the divider powered at the operating point, every run stopped there: gmin stepping, source stepping and the transient operating point all failed and left every node at NaN. The buffer's inputs are capacitively coupled, so at dc its self-biased inverters sit at their trip point and `clkdiv` rests near mid-supply, where the divider's latches and TSPC stages have no defined state. The divider's supply now rises from 0 V over the first 0.2 ns of each run, after the operating point. The operating point then converged at tt, but failed again at ss -40 °C with the same NaN. The reset and ratio pins were tied high to the main supply, so at the operating point they drove gates of a divider whose every node sat at 0 V, and the gate leakage left those nodes at ill-defined levels. The static pins now hang from the divider's own supply, so nothing drives the divider before it is powered, and the operating point converges at ss -40 °C.

Counting at N = 12, the divider stopped trap integration with a time step too small whenever the largest step was above about 4 ps (tt, band 0, 0.32 V: the run at 6 ps stopped at 1.86 ns, on a rising edge of `clkdiv`). The buffer's full-supply edges into the divider last about 15 ps, and at these steps they are crossed in one or two steps, the TSPC cells' dynamic nodes overshoot the rails by tens of millivolts and the Newton iteration no longer converges at any step. The node that ngspice names (`vctrl`, `vbn`, `band0`) changed with small edits of the deck while the time of the failure did not, so the name is no guide. Held in reset, the divider ran to the end at 6.5 ps and stopped at 8 ps (tt, band 7, 0.32 V). The bench therefore holds the divider in reset, as the loop-gain calibration does, with every clocked gate of its prescaler still on `clkdiv`, and caps the step at 5 ps. At ff -40 °C, band 4, 0.46 V, the run still stopped at 5 ps, 0.1 ns after the divider's supply had come up, so a run that stops with a time step too small is repeated once at 4 ps, and the bench prints how many runs it repeated. The same cap holds a ring cycle at 50 steps or more above 4 GHz only; below that the edges, not the ring, set the step.

The load is the same either way. At tt 25 °C, band 0, 0.39 V, with a 4 ps step in both, the ring ran at 3.54946 GHz with the divider held in reset and at 3.54949 GHz with it counting from 0.52 ns, measured from 0.8 to 6 ns (a one-off comparison from the bench's deck, with the reset pin driven by a pulse in place of its static level).
