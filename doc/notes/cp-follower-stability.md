# Charge pump: dump follower oscillated at full-scale sinking

With code 31 and DN held on, the dump node rang by 30 to 55 mV peak to peak and sat up to 167 mV above VCTRL in the first window run at tt. In that state the follower must sink the whole UP current from the dump node, so its output PMOS falls to a few microamperes and its transconductance, which sets the second pole and the zero of the Miller loop, collapses. The first compensation (150 fF with 2 kΩ) had been sized for the idle output current. The Miller capacitor was raised to 1 pF, the zero resistor to 5 kΩ and the output PMOS to 56 fins, which brought the unity-gain frequency down to about 25 MHz. The dump node is now steady at every code and direction.
