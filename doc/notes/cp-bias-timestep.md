# Pump: the time-step stop named at ibias

The settling run with a 10 ps largest step stopped with a time step too small at the pump's `ibias` node, and the regulator and ring benches had earlier named `vbn` in the same way, so the bias nodes were taken to limit every trap run to 4 or 5 ps. They do not. The settling deck (`benches.settling.settling_deck`, tt, release at 33 ns, 40 ns, trap, 10 ps largest step) stops at 33.095 ns, as the release flop's output falls, with the same message whatever the bias input carries.

| change to the deck, tt, 10 ps largest step | stop | node named |
|---|---|---|
| as built | 33.095 ns | `ibias` |
| 10 pF on `ibias` instead of 2 fF | 33.095 ns | `ibias` |
| pump input gate replaced by 2 kΩ, 1 pF on `vbn` | 33.095 ns | `ibias` |
| the `ibias` source and its capacitor moved to the end of the deck | 33.095 ns | `xreference_first.n_m0_g` |

ngspice names the first node of the netlist that fails its convergence test, and when the whole solution fails that is simply the first node created. The bias input was the first node after the supplies in every deck that named it. Moving its lines moved the name to the next node, a kit buffer's gate, without moving the stop. The stop is set by the release edge and the detector leaving reset. Replacing the reference buffers and the release flop by RC-filtered sources, the detector's pass gates and the pump's gate-selection gates by resistors, holding the behavioural phase still, and loading the detector's dynamic nodes with 10 MΩ each left the stop in place, so its cause is still open.

The pump itself runs with long steps. Its pulse bench on the real filter (code 14, 24 reference cycles of 60 ps reset pulses, trap) reaches its end at tt with a 20 ps largest step, in 25 CPU seconds before the change below, against 81 at 5 ps. With the present pump (the bias that follows temperature, the line resistor and 0.1 pF on `vbn`) the same run with 20 ps reaches its end at tt in 28 CPU seconds and at ss in 26. The ring bench's deck with the regulator reaches its end with a 10.7 ps step at tt, ss and ff.

The bias input now carries the decoupling that a real bias line has. The enable gate between `ibias` and the `vbn` diode, whose devices sat at nearly zero drain-source voltage, is replaced by a 2 kΩ line resistor, and `vbn` carries 0.1 pF. In standby `Nbo` still takes `ibias` to `vss` and `Nbf` pulls `vbn` down through the line. Larger capacitors slow the wake, because the 10 µA input alone charges `vbn` to its 0.37 V. With 1 pF the held current at tt had not settled within the 60 ns first plateau of the window bench, with 0.25 pF it settled in 51.4 ns (48.8 ns before the change), and at ss −40 °C the held current first appeared about 20 ns after `en` rose with 0.25 pF, against about 12 ns with 0.1 pF.
