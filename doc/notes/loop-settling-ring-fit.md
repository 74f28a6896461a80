# Settling: ring fit runs stopped with a time step too small

The first ring fit deck held the ring's rail on an ideal source stepped through three levels in one run, with the loop bench's largest step of 4 ps. It stopped at 15.1 ns with a time step too small at `xring.p1`, and the same deck with the rail fed through 1 Ω onto the regulator's 145 pF rail capacitance stopped at 26.3 ns at `vreg`, both a few nanoseconds after a rail step. The fit now makes one run for each level with the rail held constant and the largest step at 2 ps, and every run reaches its end in about a minute at tt. The exact cause was not isolated. It follows the step size, as in the regulator's and the ring bench's notes on the same error.
