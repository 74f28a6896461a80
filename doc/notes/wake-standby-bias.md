# Wake: the pump's bias was not settled in standby

With the pump kept on through standby, the wake's first preset runs still found `vbn` rising at the release, and the bench stopped in its measure: the final value of `vbn`, taken from the three 2 ns stretches before the release, was still 6.3 mV from its limit at ss 125 °C and 4.1 mV at ss −40 °C (`python3 -m benches.wake --corner ss --temp 125` and `--temp -40`, schematic).

The cause was the regulator's standby state. Its tail and standing load take their gate from `vbn` through a low-pass, then 20 kΩ and 0.5 pF, and in standby `Nbias_off` pulls the filtered end to ground, so the 20 kΩ took `vbn` / 20 kΩ, most of the pump's 10 µA input. The held-node run found `vbn` at 0.235 V at ss 125 °C, 0.250 V at ss −40 °C and 0.212 V at tt −40 °C against 0.387, 0.400 and 0.377 V settled. With the preset run taken on to 128 ns after the edge, `vbn` came within 1% of its settled value 77.7, 67.5 and 49.5 ns after the regulator's enable, against 83.7, 73.8 and 54.1 ns when the pump was off in standby, and at ss 125 °C the release at 68 ns saw `vbn` 1.5% low and the ring 0.19% slow.

A copy of the regulator with an ideal switch between `vbn` and the filter, open in standby (the preset deck at ss 125 °C, by hand), kept `vbn` at 0.387 V through standby, but the discharged 0.5 pF took it down to 0.285 V within 5 ns of the enable and the recovery was as slow, 1% at about 80 ns: the filter's charge, not the standby level alone, set the time.

The fix is the regulator's: its filter is now 200 kΩ with 50 fF, the same 10 ns, so the pull-down takes 2 µA and the filter holds a tenth of the charge (the regulator's design record). With it `vbn` sits at 0.371, 0.387 and 0.364 V in standby at ss 125 °C, ss −40 °C and tt −40 °C and is within 1% 24.8, 19.9 and 14.6 ns after the enable, and the preset run stops 2 ns after the release again (`doc/design/wake.md`).

The larger resistor moved one loop figure. In the sign-off of commit d63e7f2 the loop bench's agreement run at ss settled +7.079 ps late, 5.755 ps from the lock point's +1.324 ps, and the row took it, against +3.326 ps in the sign-off of commit fc02766; the mismatch row rose to 18.51 ps of its 20. The loop bench at ss by hand on the same commit with the regulator's earlier 20 kΩ and 0.5 pF gave +3.908 ps and a lock point of +1.252 ps, so the filter moves the agreement run's first error (−1.119 against −0.432 ps) and its drift (0.197 against 0.093 ps a cycle), while the lock point moves by 0.07 ps. How the filter's smaller capacitor reaches the run is not traced (`static-agreement-gap` in `signoff/pending`).
