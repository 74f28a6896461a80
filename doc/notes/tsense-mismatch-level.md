# Temperature sensor: mismatch moves the reading's level by several codes

With a 16-fin unit diode, 32-fin amplifier pairs and 4-fin amplifier loads, the six fixed seeds at tt (`delvtrand` at 15 mV / √nfin on every device) read from −2.5 to 20.5 codes at −40 °C and from 39.8 to 62.6 codes at 125 °C, a sigma of 9.9 codes, two of them under code 0, while their moves from −40 to 125 °C spread by 1% only. Every offset in the core and the amplifier adds to the 90 mV across the core's resistor and reaches the output with its gain of about two: a share run with each device alone at +1σ gave 2.3 codes for the 32-fin unit diode, 1.6 for each 64-fin pair device and 2.7 to 2.9 for each 4-fin load.

The block now has a 32-fin unit diode and a 512-fin wide one, 64-fin pairs and loads of 32 fins at the sources' density, which leave 3.85 codes of sigma from the shares at tt 25 °C, and a slope of 0.53 mV/K in place of 0.57, which centres the reading and leaves 8.8 codes to the window's ends at each temperature end. The six seeds then read 4.0 to 17.4 codes at −40 °C and 42.3 to 55.8 codes at 125 °C, inside codes 3 to 60. A larger unit diode would lower the wide one's density below the 0.6 nA a fin at which it holds its exponential at 125 °C, or take more current; a trim of the level, or a wider window, is the remaining cure, and the logic's correction uses only the reading's move.
