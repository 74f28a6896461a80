# cmp: ff decision run stopped at the first clock edge

`python3 -m benches.cmp --corner ff` stopped at 2.06 ns, the first rising clock edge, with "Timestep too small" at `inp` of the first comparator (0.32 V common mode), with the transient options of the dac benches. The cause has not been found and the ff decisions are not yet available. The kit inverters that drive the clock and the swap carry their extracted parasitic networks, which are known to force very small steps in the PFD and loop benches, and replacing them with transistor drivers is the first thing to try.
