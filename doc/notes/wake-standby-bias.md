# Wake: the pump's bias is not settled in standby

With the pump kept on through standby, the wake's preset run still found `vbn` rising at the release, and its first version stopped in its measure: the final value of `vbn`, taken from the three 2 ns stretches before the release, was still 6.3 mV from its limit at ss 125 °C and 4.1 mV at ss −40 °C (`python3 -m benches.wake --corner ss --temp 125`, schematic).

The cause is the regulator's standby state, not the pump. The regulator's tail and standing load take their gate from `vbn` through a 20 kΩ, 0.5 pF low-pass, and in standby `Nbias_off` pulls the filtered end to ground. The 20 kΩ then takes `vbn` / 20 kΩ from the pump's diode node, most of the 10 µA input, and the held-node run finds `vbn` at 0.235 V at ss 125 °C and 0.250 V at ss −40 °C against 0.387 V and 0.400 V settled. When `reg_en` rises, `vbn` recovers with the pump's bias core and mirrors behind it: within 1% of its settled value 77.7 ns after the regulator's enable at ss 125 °C, 67.5 ns at ss −40 °C and 49.5 ns at tt −40 °C, against 83.7, 73.8 and 54.1 ns when the pump was off in standby. At the release, 68 ns after the enable, `vbn` is 1.5% under its settled value at ss 125 °C and the ring, which the regulator's tail moves, 0.19% slow.

A copy of the regulator with an ideal switch between `vbn` and the 20 kΩ, open in standby (by hand, the preset deck at ss 125 °C), kept `vbn` at 0.387 V through standby, but the discharged 0.5 pF then took `vbn` down to 0.285 V within 5 ns of the enable, and the recovery was as slow: 1% at about 80 ns. The charge the filter needs at the wake is what sets the time, so a cure keeps the filter charged in standby and turns the tail and the standing load off some other way, for example by switches at their sources. That is a change to the regulator, which this design has not made.

The preset run now runs on to 128 ns after the edge, and `vbn`'s settled value and its time come from the record past the release; the release state is still read 1 ns after the release.
