# Regulator phase margin at the fast cold corner

The first regulator had a plain 150 pF rail capacitor and reached only 18° of phase margin at ff −40 °C and 29° at tt with a 3 mA resistive load. The amplifier's gain is highest at the fast cold corner, so the loop crossed at 500 to 750 MHz, above the pole at the pass device's gate. A 5 Ω resistor in series with 145 pF of the rail capacitor now adds a zero near the crossing, and 5 pF stays directly on VREG for the ring's edge currents. The margin is now above 80° at every corner and load.
