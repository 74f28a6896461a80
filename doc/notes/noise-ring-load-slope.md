# Ring current slope hidden by the rail capacitor

The regulator noise deck loads VREG with the ring's mean current and its incremental conductance, and the impulse run was to give that conductance from the 4 mV control step at its end: the change of the pass-device current less the standing load, over the change of VREG. At ss, 125 °C it gave a slope of 9.96 (dI/dV times V/I), against about 2.3 to 2.9 expected of a ring whose current follows its rail times its frequency.

The pass device also charges the 150 pF rail capacitor while VREG settles. Four nanoseconds after the step VREG still rises by about 0.2 mV in each regulator time constant (1.3 ns), which is some 20 µA of charging current against a ring current step near 10 µA, so the measured step was mostly the capacitor's.

The bench now takes the slope from the ring's switched charge, current proportional to rail voltage times frequency, which gives 1 + V·K/f from the rail gain K that the same step measures (2.30 at ss, 125 °C). The slope only sets the load's small-signal conductance in the regulator noise run, where it moves the rail noise little, so the first-order form serves.
