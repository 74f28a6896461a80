# Standby: the last pulse pair of the detector's reset edge

With the pump kept on through standby, the standby bench's order check requires that no pump pulse starts after the detector's reset. At ss it read `order_ok = 0`: the last UP and DN pulse started at 112.050 ns, 3 ps after `pfd_rst` crossed half the supply at 112.047 ns, while tt and ff passed (`python3 -m benches.standby --corner ss`, schematic). The pulse is the locked loop's pair of the reference edge that registers the reset: the logic's register raises `pfd_rst` a clock-to-output delay after that edge, and the detector's flip-flops fire on the same edge before the reset reaches them, so the pair starts and the reset ends it. The check that it replaced compared the last pulse with the pump's bias falling, tens of nanoseconds later, and never saw this race.

The check now takes a pulse that starts within half a reference period of the reset's crossing as that edge's pair and fails on any later one, which a detector that keeps pumping in reset would give. The pair's charge is held by the capture's own check: VCTRL moved by 0.23 mV over the entry at ss, against the 0.56 mV limit (`capture_undisturbed_ok`).
