# Settling: a run resumed from its planned end stops at the pause

A settling run that has not settled at its planned end is run again from the start to the fixed end, which repeats the planned part. To save that, the run was tried as one analysis to the fixed end, paused at the planned end by a breakpoint (`stop when time > ...` in ngspice's pipe mode), judged there from the data written so far, and resumed only where it had not settled. At tt (`signoff sim signoff/coctile.toml loop --corner tt`, schematic) the run paused at 401 ns, was judged not settled, and on `resume` stopped at once with a time step too small at 401 ns, naming `ibias`, the same Newton failure at a restart of the time steps that the note on the settling run's step describes. The repeat at 3 ps would have met the same pause. The bench therefore keeps the repeat from the start, and the pause was taken out.
