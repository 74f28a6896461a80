# Pump: slow wake at the cold slow corner

With the first plateau of the window bench lengthened from 60 to 100 ns, the held currents and the dump node at ss −40 °C still did not settle within it, and the run stopped in its start-up measurement (`python3 -m benches.cp --window --corner ss --temp -40`). The design before the temperature-following bias missed the 60 ns plateau there as well, with the held current of code 1 still 2.6% away at 59 ns.

The cause is the dump follower's wake. In standby its first-stage output sits at the supply, so on wake the output sink pulls the dump node 100 to 200 mV below VCTRL until the first stage has slewed the 1 pF Miller capacitor, and the node then returns with a time constant of about 15 ns at ss −40 °C. The replica trim compares against the dump node, so the UP currents follow it and settle only at 78 to 81 ns. At code 31 with DN held the output stage carries its largest current and the dump node is still 19 mV low at 100 ns.

Two changes shortened it. The follower's tail was moved from `vbnp`, which falls to 0.57 of its tt value at ss −40 °C with the new bias, to a fixed copy of `ibias`, which brought the code-1 error at 59 ns from 3.6% to 1.5%. The `vbn` decoupling was cut from 0.25 to 0.1 pF, which the input current alone charges, and the held current appeared about 8 ns earlier. Neither brings the wake within the 60 ns preset at ss −40 °C, so it stays open. The measured start-up at tt 25 °C is 64 ns and at ss 125 °C 77 ns with the longer plateau. The earlier figures of 41 to 51 ns were taken against the end of the 60 ns plateau, where the dump node had not settled.

With the degeneration and the eight-unit replica, the window run at ss −40 °C (`make window-cp-cold`) reaches its end: the held currents are within 1% 54.1 ns after `en` and the dump node within 5 mV at 78.6 ns, both at code 31 with UP held. The wake is still longer than the 60 ns preset and stays open for the wake, but the loop bench's runs no longer start from it: they start the pump from its operating point (see the note on the loop's pump start).
