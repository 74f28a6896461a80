# Temperature sensor: the PTAT voltage fell short at 125 °C

With RVT diodes in the core the PTAT voltage across the core's resistor was 113.4 mV at tt 125 °C against 120.1 mV of n·(kT/q)·ln 32, 5.6% short, while it was within 0.5% at 25 °C and −40 °C (operating points of the block). The wide diode, at 1.5 nA a fin, sat at 0.09 V of gate and drain voltage at 125 °C, under three thermal voltages, so its drain took current off the exponential, and the drain-induced barrier lowering of its shorter drain voltage added to it. SRAM diodes sit 0.05 to 0.1 V higher at the same current, and with them the reading's move from −40 to 125 °C rose from 40.5 to 42.3 codes to 46.4 to 46.5 codes at the same divider, with the corners within 0.3%.

In the same runs the amplifier's inputs stood 1.4 mV apart at 125 °C at every corner and supply, against 0.04 mV at 25 °C: the LVT pull-up that holds the sources' gate at `vdd` in standby leaked about 3 nA into the gate at 125 °C, which the amplifier's 2 µS had to sink. SRAM devices for the pull-up and the other standby pulls brought it to −0.24 mV.
