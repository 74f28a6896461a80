# Temperature sensor: 0.24 µW in standby

The standby power run at tt (`python3 -m benches.standby --corner tt`) gives the sensor 0.240 µW on its own supply source with `en` low, 0.34 µA, where the other analog blocks but the buffer and the comparator give 0.4 µW together. The 640 fins of its three PMOS sources hold their gates at `vdd` in standby and leak through their degeneration into the grounded core.

A supply switch (an SRAM PMOS of 16 fins between `vdd` and every source and load) was tried. With the switched supply floating in standby, the start-up run's operating point at tt −40 °C failed; with the switched supply, the sources' gate and the amplifier's loads held at vss, the operating points converged at all 108 points and the start-up ran at tt and ff, but the start-up run at ss −40 °C stopped 31 ps after `en`'s edge with a time step too small at `vref`. The switch was not kept, so the figure stands; it is 0.08% of the 0.3 mW standby budget.
