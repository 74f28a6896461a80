# Temperature sensor: no operating point at −40 °C, and start-up runs that stopped at `en`'s edge

The first cores biased the amplifier's tail from the unit diode and started through a NOR of a sensed copy of the core's current, which pulled the sources' gate down through a one-fin device. Their operating points at −40 °C failed at every corner: direct Newton, gmin stepping and source stepping all failed, and the transient operating point stopped with a time step too small at the enable inverter's output (`enb`), while nodesets on the core's nodes found the point at some corners and not at others. Removing any one device of the loop let the point be found, and so did 10 GΩ on every node (`rshunt`), so the cause was a loop whose nodes all lose their conductance together at the zero-current state, which the kit's OSDI devices give no gmin to leave. The start-up transients of the same cores stopped at `en`'s edge under Gear at 5 ns and 100 ps largest steps and under trap at 2 ns, each with a time step too small at `enb`; trap at 100 ps ran through.

The fix biases the tail from the switched `vref` through 1.3 MΩ, so the amplifier runs from `en` alone, and replaces the NOR with 10 nA from the switched `vref` into the unit diode, which lifts the unit branch above the wide one in the zero-current state. Operating points of the block alone then converged at 108 of 108 points (every corner at −40, −20, 0, 25, 70 and 125 °C, 0.665, 0.70 and 0.735 V, `sense` high and low), the start-up runs ran through under trap at 2 ns at every corner's ends, and 200 ns of start-up under Gear at a 5 ps step, as the wake deck takes it, ran through at ss 125 °C and ff −40 °C (scratch runs, not kept). Degenerated amplifier loads of the sources' density at 466 kΩ converged where 700 kΩ did not; loads at the full 933 kΩ converged once the tail had its own bias.
