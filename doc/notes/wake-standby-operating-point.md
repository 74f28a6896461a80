# Wake: the standby operating point and the wake run's step

The held-node deck first took its held level from `.ic` lines. Its operating point failed gmin and source stepping at tt 25 °C, and ngspice fell back to its transient operating point, which ignored the initial conditions and left VCTRL and `vc1` at 0.286 V, where the run then started. The held level now comes from a switch that ties both nodes to a source for the operating point and opens 0.1 ns into the run, and the bench checks that the run started at the level.

With the level held, the operating point still failed at some points and passed at others, and which ones changed with the codes, the supply and any block taken out: removing the ring, the comparator or the DAC each made tt 25 °C converge, removing the DAC or the detector made ss −40 °C converge, and ngspice named the bias input `ibias` each time it gave up. In standby the rail, the tap tree, the DAC's output node and the band capacitors' bottom plates hang only on off devices, and the ideal 10 µA `ibias` source is shunted by its 10 MΩ and the pump's standby switch alone. With `ibias` fed through a resistor instead of the current source every failing case converged, so in the held-node deck the same switch that holds the held nodes also holds `ibias` at 20 mV, near its standby level, for the operating point. The deck also takes more Newton iterations (`itl1=1000`) and a resistance from every node to ground: 1 TΩ (0.4 pA on VCTRL), and where that operating point fails, 10 TΩ and then 100 GΩ, which the bench tries in turn. Of 21 held-node runs only ss −40 °C at 0.95 and 1.05 of the supply needed the second and the third; between 1 and 10 TΩ the held levels after 100 µs moved by at most 0.1 mV. The detector, which holds its outputs in reset, is replaced by static levels on the pump's steering lines in both decks.

The wake deck adds the buffer, the tile load and the divider. Its operating point takes 10 GΩ on every node (`rshunt=1e10`), which the divider needs at −40 °C (`doc/notes/div-ff-operating-point.md`); that adds at most 40 pA to VCTRL, under 5 µV over the run. At tt 25 °C that operating point failed too, and 1 GΩ converged (0.4 nA on VCTRL, under 1 µV over the run), so the bench tries 1 GΩ where 10 GΩ fails. Holding `ibias` by the switch in the wake deck did not help: the run then stopped at 0.1 ns, where the switch opens and `ibias` steps to its own level. With `.ic` lines for the held nodes instead of the switch, the wake deck stopped with a time step too small at 31 ps at ss −40 °C, at node `ibias`, before anything moved, with trap and with gear integration, and it ran with the switch. With a largest step above 5 ps (8 ps, or 100 ps with the truncation error alone) it stopped just after the wake edge at 0.56 ns at `ibias`, so the whole run keeps the 5 ps that the divider's edges need once the ring runs.

At 5 ps the ff −40 °C wake stopped at 19.9 ns with a time step too small at node `high`, a static level behind 1 kΩ, and the tt −40 °C wake and the ss −40 °C wake at 1.05 of the supply stopped too; nothing in the circuit moves fast at 19.9 ns, the ring has not started. As in the loop bench at ff, this is a Newton failure that moves with the time points, so a run that stops so is repeated once at 4 ps, which all of them ran through. The repeat costs the stopped part of the first run and about a quarter more points: 15.4 to 19.2 CPU minutes against 12.7 to 14.2 for runs at 5 ps.
