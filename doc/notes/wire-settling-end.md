# Wire-load study: the settling run ends on a tail at tt 2×

At tt with `cwire` doubled the loop bench printed a static phase error of 14.1 ps against 7.7 ps at 1×. The settling run ends the model's settling time plus 30 reference cycles after the release. At 2× the slower ring's 3.0 GHz level (0.4015 V) lies near the tap of DAC code 37, so the model's error from the preset falls within 2 ps of its end after 112 ns (280 ns at 1×), and the run stopped at 241 ns (409 ns at 1×). The transistor run settles more slowly than the model after the release: its error was still closing by 0.24 ps a reference cycle over the final 20 cycles (0.03 at 1×), and those cycles run from −17.1 to −11.8 ps, so their mean is a point on the tail and not the error in lock. The 1× run passed the same errors about 45 cycles after its release and went on to −7.4 ps.

Changing the kept 2× deck's `.tran` alone to 409 ns changed nothing, because the deck's reference and release sources are written out to the run's own end. With both sources carried on to 409 ns as well, the same deck settled to a drift of 0.038 ps a cycle and gave a static phase error of 10.1 ps and a lock time of 84.5 ns, so the doubled wire moves the static phase error by +2.4 ps, not +6.4.

The bench printed `settling_final_drift_ps_per_cycle` without judging it. It now judges it: a run whose final drift times the filter's R1·C1 leaves 1 ps or more of tail goes on to the fixed end, and gives no static phase error if it still does there (`doc/design/settling.md`); by that rule this run, with 0.24 ps a cycle and about 6.6 ps of tail, would not have printed its figure. The study records the 2× figure as printed and does not count its move as a move of the circuit.
