# Pump: a current that follows the ring's gain

The pump's current was a fixed copy of the 10 µA `ibias` input, while the ring's gain at 3.0 GHz falls by half from −40 to 125 °C in the same band (tt band 1: 18.2 against 9.5 GHz/V). A pump code calibrated at one end therefore left the loop bandwidth at half or twice its target at the other.

The first idea was a constant-gm cell in strong inversion, whose current goes as one over mobility and so would rise by about (398/233)^1.5 = 2.2 between the ends. A beta-multiplier core (lvt, l = 42 nm, 8:1, 12.8 kΩ) was swept at tt, ss and ff with its diode at 20, 4, 2 and 1 fins, from about 0.25 to 10 µA a fin. Its current rose by 1.71 to 1.73 between −40 and 125 °C at every size and corner, that is as absolute temperature, so the models' mobility term does not lift it towards 2 at any inversion level the supply allows.

The ratio is raised instead by taking a fixed share of `ibias` off a scaled copy of the core's current. With 2.5 times the core's current less 2 µA, the pump diode current rises by 1.95 at tt, 1.98 at ss and 1.90 at ff, against ring gains that fall by 1.92 to 1.99, and Icp·Kvco at 3.0 GHz then holds within −3.3 to +1.8% between the ends (`python3 -m benches.cp --gain`, from the schematic; the charge pump's design record has the table).
