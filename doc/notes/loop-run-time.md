# Loop: the 800 ns transistor run does not fit its budget

The architecture budgets the closed-loop run at 20 CPU minutes a corner, and the specification takes the two-run form for a corner over 30 minutes. At tt the whole loop on transistors costs 2.4 CPU seconds per output cycle over its first 20 ns (preset only) and 2.7 over the 110 ns release run, which projects to about 107 CPU minutes for 800 ns, five times the budget. The time step is held at 4 ps or less because the regulator's bias node stops longer steps, so the 2400 output cycles take at least 200,000 time points, and the kit cells' extracted parasitic networks in the divider and the bench's reference path add hundreds of nodes. The 800 ns run therefore needs the specification's two-run form at every corner where it is signed off; the single run stays in the bench for design.

## The settling run's tail

In the sign-off of commit 89ee1df the loop points took 32.4, 35.0 and 41.6 CPU minutes, most of it the settling run, which went on for 529 to 729 ns until its final stretch left less than 1 ps of the filter's tail (the 430 ps first error decays over R1·C1), while lock came at 64.5 to 160.5 ns. The settled value now comes from the detector and pump's own lock point at the level that the run reaches, two runs of 33 ns side by side (see the design record of the two-run form), and the run ends 35 reference cycles after the model's lock time. At tt (`python3 -m benches.settling --corner tt`, by hand, schematic) the run ends at 221 ns with 54,498 points against 133,721 to 541 ns, the lock time stays at 88.51 ns and the static phase error moves from +1.939 to +1.850 ps, and the bench takes 15.3 CPU minutes against 27.8.

The pump-steering fault's settling run does not lock, so it still runs to the fixed end, and its 8 ps run stops about 380 ns in with a time step too small at `ibias` (VCTRL at 0.48 V, over the window, with no node at fault) and goes again at 4 ps. Two other repeats were tried on a patched copy, the settling run alone from the same block runs (by hand, tt, schematic, beside five other runs): at 6 ps the run went through to 729 ns with 229,759 points in 1566 CPU seconds, against 280,139 points and 1517 seconds at 4 ps in a quieter machine, so it saves little; at 8 ps with `reltol` = 1e-4 it had not ended after 43 minutes and was stopped. The repeat stays at 4 ps.
