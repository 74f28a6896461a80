# Settling: ring fit runs stopped with a time step too small

The first ring fit deck held the ring's rail on an ideal source stepped through three levels in one run, with the loop bench's largest step of 4 ps. It stopped at 15.1 ns with a time step too small at `xring.p1`, and the same deck with the rail fed through 1 Ω onto the regulator's 145 pF rail capacitance stopped at 26.3 ns at `vreg`, both a few nanoseconds after a rail step. The fit now makes one run for each level with the rail held constant and the largest step at 2 ps, and every run reaches its end in about a minute at tt. The exact cause was not isolated. It follows the step size, as in the regulator's and the ring bench's notes on the same error.

The held-rail runs later started without an operating point, with the supplies ramped, so that they run at ff, −40 °C. A 4 ps step stopped the tt run at 0.36 V at 6.8 ns at `xring.p1`, so the step stayed at 2 ps. Under `signoff sim` at ff the run of band 2 at 0.36 V then stopped at 6.50 ns, also at `xring.p1`, with the 2 ps step. A run that stops this way is repeated once with gear integration at the same step, which gives about 130 steps a cycle at that frequency; the bench prints `fit_band<B>_<level>v_repeated_with_gear = 1` when it does. The cause of the stop was not found.
