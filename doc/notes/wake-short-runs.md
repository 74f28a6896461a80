# Wake: the short runs' time steps

The wake's preset run (`benches/wake_preset.sp`, the DAC, preset buffer, filter, pump and regulator without the ring) first ran with the wake deck's gear integration. At ss 125 °C it stopped with a time step too small at 4.60 ns, 0.1 ns after the preset's edge, with a 50 ps largest step, and ran through with 20 ps (46.6 CPU seconds, 6,706 time points). On the loop decks' trap integration with a charge tolerance of 1e-18 C it ran through at 100, 200 and 400 ps, and every one of those runs left VCTRL and `vc1` at the release within 0.01 mV of the 20 ps gear run (−0.131 LSB from the tap, the dump node 3.19 mV over VCTRL). The run takes 200 ps. At ss −40 °C and 1.05 of the supply the 200 ps run, before it took the standby state as its starting guess, stopped with a time step too small at 24.2 ns, naming `ibias`. As the pump's note on that stop records, ngspice names the first node of the netlist when the whole solution fails, and nothing in the circuit moves fast at 24 ns. A run that stops so is therefore repeated at 100 ps and then 50 ps, which costs the stopped part and about 1.7 times the points. With the starting guess, the runs at 0.95 and 1.05 of the supply at ss −40 °C still stopped at 200 ps and ran at 100 ps (1,673 time points against 997), so the preset runs there took 60 CPU seconds against 33 at ss 125 °C.

The start-up run (`benches/wake_startup.sp`, the pump's bias, the regulator, the rail and the ring with its buffer and the tile's input, VCTRL held) ran at ss 125 °C with a 5 ps largest step on the same tolerance. With 10 ps it stopped at 53.9 ns and with 20 ps at 7.9 ns, both naming `ibias`, and 100 Newton iterations a time point (`itl4=100`) left both stops where they were. The default charge tolerance stopped at 25.9 ns with trap and 45.4 ns with gear, and 1e-16 C stopped as well. The run keeps 5 ps and 1e-18 C, and the tolerance holds the step near 3.3 ps once the ring runs, so a run of 48 ns takes about 13,000 to 14,400 time points, 84 to 124 CPU seconds.

The held-node run now writes its standby state at the end of the hold (`wrnodev`), and the preset and start-up runs take it as their starting guess. The preset run's operating point then takes about 340 Newton iterations against 1,300, some 3 CPU seconds of its 9 to 11.

At the cold points the start-up run stopped with a time step too small once the ring ran, naming `ibias` or `high`, the first nodes of the netlist: at ff −40 °C at 26.2 ns with a 5 ps step, 19.5 ns with 4 ps and 28.0 ns with 3 ps, and 19.3 ns at 5 ps without the tile's `BUFx12f` on `clkout`, the ring's first swing coming at 19.1 ns; at tt −40 °C at 39.5 ns with 5 ps and 34.6 ns without the tile's cell. The whole wake had stopped at 19.9 ns at ff −40 °C as well. A smaller step and the kit cell are therefore not the cause, and no node of the circuit was found to be. Gear integration on the same tolerance ran through at ff −40 °C but took 361 CPU seconds. Trap integration with a little damping (`xmu=0.45`, against its default of 0.5) ran through at ff −40 °C in 236 CPU seconds, 29,857 time points, with the ring settled at 2.9964 GHz against 2.9941 GHz with gear. At tt −40 °C the damped run ran through in 279 CPU seconds, 23,913 time points, with the rail and ring settled at 28.2 and 28.3 ns, as in a run at 4 ps. A start-up run that stops so therefore goes again with `xmu=0.45`; the ss points, which never stopped, keep the default. The repeat costs the stopped part and the whole damped run: at tt −40 °C the start-up then took 247 CPU seconds and the short runs at the three supplies 5.1 CPU minutes (`python3 -m benches.wake --corner tt --temp -40` at commit 82b750a, schematic), which the wake budget does not hold.

The held-node runs spend nearly all their time in the standby operating point, 3,100 to 5,300 Newton iterations of gmin stepping against about 300 for the 100 µs that follow (ss −40 °C). The nominal supply's run goes first, and the runs at 0.95 and 1.05 of the supply take its blocks' standby state as their starting guess, with the held nodes left to their switches. At ss −40 °C and 1.05 the run then took 1,218 iterations and 4.9 CPU seconds against 11 to 25, and at ss 125 °C and 0.95 300 iterations and 1.6 seconds, with the held levels within 0.001 mV of the unseeded runs.
