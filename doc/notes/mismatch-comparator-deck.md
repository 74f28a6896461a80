# Mismatch: the comparator deck's drivers and its balanced latch

The mismatch bench first drove the comparator's clock and swap through kit `INVx2_ASAP7_75t_R` cells and loaded its outputs with `INVx1_ASAP7_75t_R`, as `benches/cmp.py` does. A threshold search of eleven steps took 64 s a seed at tt, most of it at the clock edges inside the kit cells' parasitic networks, and a largest step of 20 ps in place of 5 ps stopped the run with a time step too small in the clock inverter. The deck now drives the clock through the two-inverter transistor driver of the PFD benches, holds swap through 1 kΩ and loads each output with a two-fin gate, which took the same search to 45 s; the thresholds of seed 3 moved by less than 0.04 mV, the search's resolution (−4.16 and +3.89 mV against −4.12 and +3.93 mV). With ten steps from a midpoint start, in place of two end runs and eleven steps, a seed takes 33 s.

With these drivers the nominal comparator then stopped 15 to 20 ps into eight of its ten runs with a time step too small at the clock driver's inner node. Its operating point had left the SR latch at its balance point, both outputs at 0.35 V, and the latch fell to one side in the first picoseconds. A `.nodeset` did not hold, because the balance point is a solution, so the deck starts both latches from `.ic` with `outp` low and `outn` high; the first decision of each run overwrites that state, and the second is the one read. A seeded comparator's latch is unbalanced and had not shown it.
