# Wire-load study: fb glitches at every prescaled edge at ss 2×

With `cwire` doubled in the ring, divider and detector, the loop bench at ss 125 °C failed its ten transistor cycles with "a reference edge has no feedback edge within half a period". The divider counted right: its `terminal` fell every 12 clk cycles and the long fb pulses came every 12 clk cycles with the same phase errors as at 1× (362 ps down to −21 ps, against 337 ps to −24 ps). Between them `fb` crossed half supply at almost every rising edge of the prescaled clock, and the bench's crossings took those pulses as feedback edges. The detector did not answer them in this run, but they cross its input threshold.

The pulses come from the output flop (`Xoutput`, a `div_tspc` cell with `terminal` on its input). In the ten-cycle deck run again with the cell's nodes saved, at each rising prescaled edge with `terminal` low the precharged `middle` node falls from 0.64 to 0.32 V in 12 ps, and while it is still high the clocked output pull-down (`Nout_nc` with `Nout_n`, gated by `middle`) discharges `fbb` from 0.68 to 0.30 V, below half supply, before `middle` turns it off. The fb driver turns that dip into a pulse on `fb`: its peak between true edges is 0.35 V at 2× (half supply is 0.33 V) and 0.09 V at 1×, so the race is there at 1× too, with little room. The doubled wire slows `middle` (its own wire and that of `foot`) and adds the wire of `tail`, into which `fbb` shares its charge when the clock rises.

The change belongs to the divider: in the fb flop alone, make the middle node's discharge (`Nmid_n`, `Nmid_nc`) clearly stronger than the output pull-down, for example four fins against two, or take fb through a stage that cannot pulse while its input is steady; and let the divider bench check fb's largest excursion between its edges at every corner, with the wire doubled as well. The same deck with its drivers (the divider's release deck at ss, N = 12) counted 12 at both scales, because its check counts only whole output cycles.

The flip-flop was changed in every cell of the divider, not in the fb flop alone, since every cell showed the same dip; the sizes and the runs after the change are in the note on the divider flip-flop's output dip.
