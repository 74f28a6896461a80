# Loop bench: no operating point at ff

At ff (0.735 V, −40 °C) the loop bench stops in its first block measurement. The ring-gain deck of band 1, which holds the divider in reset for the operating point, fails gmin stepping, source stepping and the transient operating point, and ngspice names the pump's bias node `ibias` when it gives up. The same deck converges at tt and ss. The divider alone has no operating point at ff either (see the divider's note), so holding its reset is not enough there. The likely fix is to start the ring-gain deck at ff without an operating point, as the whole-loop deck does, with the supplies ramped and the rail held at its level; it has not been tried, so `lock_every_corner` and `static_phase_error` stay open at ff.
