# Wake: the pump's bias collapses in standby through the regulator

The standby that keeps the pump enabled is meant to keep its bias core, trim loop and dump follower settled, so that only the regulator and the ring start at the wake. In the whole IP's wake through the release (`python3 -m benches.wake_release --corner ss --temp -40` and `--temp 125`, schematic), `vbn` sits at 0.250 V at ss −40 °C and 0.235 V at ss 125 °C in standby, against 0.400 and 0.387 V at the end of the run, and it is still 0.9 and 1.5% under those at the release, 68 ns after `reg_en` rises.

The cause is the regulator's standby switch. `vbn` reaches the regulator's tail and standing load through a 20 kΩ and 0.5 pF low-pass, and in standby `Nbias_off` grounds the filter's node, so `vbn` feeds a path of about 20 kΩ to ground that takes nearly all of the 10 µA input at 0.25 V. The pump stays enabled, but on a bias well under its running point, and `vbn` recovers only from the enable on, charged by the input current as in the earlier wake, whose `vbn` took 74 ns to within 1% at ss −40 °C.

No block was changed. A fix lies in the regulator: turn its tail and standing load off in standby without loading `vbn`, for example by a switch in series with the filter resistor at the filter's side (the note in the regulator's netlist warns that a pass gate at zero drain-source voltage stopped ring runs, so the switch must be checked in the ring runs), or by footer devices under the tail and the standing load with the filter left on `vbn`. The wake's runs should then show `vbn` settled through standby.
