# cmp: ff decision run stopped at the first clock edge

`python3 -m benches.cmp --corner ff` stopped at 2.06 ns, the first rising clock edge, with "Timestep too small" at `inp` of the first comparator (0.32 V common mode), with the transient options of the dac benches. The cause has not been found and the ff decisions are not yet available. The kit inverters that drive the clock and the swap carry their extracted parasitic networks, which are known to force very small steps in the PFD and loop benches, and replacing them with transistor drivers is the first thing to try.

With the preamplifier (`doc/notes/cmp-swap-kickback.md`) the run stops at the same time and node, 2.06 ns at `inp_c0d0`, and with the block as it was it still does. Copies of the 0.32 V deck with Gear integration, without `gmin`, or with an initial condition that starts each SR latch on one side, and the same deck at 0.39 V, stopped at the operating point or at 55 ps (at the latch node inverter's output `highb`); none ran through. The transistor drivers of the mismatch bench's comparator deck, which runs at tt, have not been tried in this bench.

With the preamplifier's SLVT loads (`doc/notes/cmp-preamplifier-headroom.md`) it stops at 2.03 ns at the same node.

With the loop decks' charge tolerance (`chgtol` = 1e-18 C) added to the bench's transient options, by hand in a copy, the decision decks at 0.32 and 0.39 V ran through at ff and the 0.46 V deck stopped at its first time point, with a time step too small at `vdd`. The same tolerance lets the standby bench's entry run through at ff, where it stopped 22 ns in inside the kit inverter that drives `d0` (`doc/design/standby.md`), so the standby capture at ff is shown there; the comparator bench keeps its options, since one of its three decks still stops.

The 0.46 V deck's stop is in its operating point, not its transient: at ff −40 °C Newton's iteration, gmin stepping, source stepping and the transient operating point all fail, and the last node voltages are not numbers. Copies of the three decks by hand, each with `chgtol` = 1e-18 C, gave:

| options beside the bench's own | 0.32 V | 0.39 V | 0.46 V |
|---|---|---|---|
| none | runs | runs | operating point fails |
| `.nodeset` of each SR latch's outputs on one side | | | operating point fails |
| `gmin` at ngspice's default 1e-12 in place of 1e-14 | runs | operating point fails | runs |
| `rshunt` = 1e12 | runs | operating point fails | operating point fails |
| default `gmin` and `rshunt` = 1e12 | runs | runs | operating point fails |

Which deck fails moves with each setting, so no setting was taken, and the cause, some node of the four comparators whose operating point is ill-defined at ff −40 °C, is not found. The decision run at ff stays open.
