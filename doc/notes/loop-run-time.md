# Loop: the 800 ns transistor run does not fit its budget

The architecture budgets the closed-loop run at 20 CPU minutes a corner, and the specification takes the two-run form for a corner over 30 minutes. At tt the whole loop on transistors costs 2.4 CPU seconds per output cycle over its first 20 ns (preset only) and 2.7 over the 110 ns release run, which projects to about 107 CPU minutes for 800 ns, five times the budget. The time step is held at 4 ps or less because the regulator's bias node stops longer steps, so the 2400 output cycles take at least 200,000 time points, and the kit cells' extracted parasitic networks in the divider and the bench's reference path add hundreds of nodes. The 800 ns run therefore needs the specification's two-run form at every corner where it is signed off; the single run stays in the bench for design.
