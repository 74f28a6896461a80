# Ring bench: time step too small above 5 ps

The ring bench first set its largest time step to 1/50 of a cycle at a generous frequency ceiling, which is about 11 ps for the slowest band at 0.32 V. Those runs aborted in the transient with "Timestep too small", naming the bias node `vbn` of the regulator, while the same deck ran to its end at 2 ps and 5 ps and failed again at 7 ps. The exact cause was not isolated. The failure follows the step size alone, and the node it names carries only the ideal 10 µA source, the diode and the regulator's bias switches, so it has almost no capacitance. The bench now caps the step at 4 ps and takes 1/50 of the ceiling's cycle only where that is shorter, and it checks after every run that the measured frequency stays under the ceiling, so that every cycle keeps at least 50 steps.
