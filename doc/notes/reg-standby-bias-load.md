# Regulator: the standby pull-down loaded the pump's bias

The regulator's tail and standing load take their gate from `vbn` through a low-pass, and in standby `Nbias_off` pulls the filtered end to ground. With 20 kΩ in the filter the pull-down drew `vbn` / 20 kΩ, 18 µA at 0.39 V, against the 10 µA that the pump's input diode carries. While the pump was off in standby this cost nothing. With the pump kept on through standby, so that its bias core, trim loop and dump follower stay settled for a shorter wake, the held-node run found `vbn` at 0.235 V at ss 125 °C and 0.250 V at ss −40 °C against 0.387 and 0.400 V settled, and after `reg_en` rose it came back within 1% only 77.7 and 67.5 ns later, past the release at 68 ns (`python3 -m benches.wake`, schematic, `doc/notes/wake-standby-bias.md`).

The fix keeps the filter's 10 ns and raises its resistor to 200 kΩ with 50 fF, so the pull-down draws 2 µA. The tail gate sits at 2.1 to 2.9 mV in standby, and the regulator's own wake in its bench came down from 46.1 to 33.8 ns at ss 125 °C with the light load (`make standby-reg`, schematic), since `vbn` no longer starts low. Its ac response is the same within 1 MHz (`python3 -m benches.reg --hreg --corner ss`). A switch between `vbn` and the filter, open in standby, was tried in a copy and left out: the discharged 0.5 pF then pulled `vbn` to 0.285 V within 5 ns of the enable.
