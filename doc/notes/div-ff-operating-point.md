# Divider: no operating point at −40 °C

The divider has no DC operating point that ngspice finds at −40 °C, with rst high and clk either low or high. The operating point fails in gmin and source stepping with every node at NaN. It fails at tt, ss and ff process alike when the temperature is −40 °C, and succeeds at −20 °C and above, so the cause is the temperature and not the fast corner. At tt, 25 °C, the same operating point needs source stepping too. The divider of the first design failed in the same way, so the reset synchroniser did not bring it in.

A node with no DC path was looked for first. With rst high and clk low, several nodes sit between two off devices (the clocked foot and tail nodes of the TSPC cells, the series nodes of the NAND and XOR gates, the feedback nodes of the open latches). A 10 GΩ resistor to ground on every one of those nodes, and then on every named node of the divider and its cells, did not make the operating point converge. The same resistor on every node of the matrix (`.options rshunt=1e10`), which includes the internal nodes that each BSIM-CMG instance adds (`#di`, `#t`), did. At 100 GΩ it failed again. Turning the devices of the latches from LVT to SLVT, which leak about twenty times more, also let it converge, and turning any one group of their devices did not.

No circuit node lacks a DC path, and the failure is one of convergence in the models' internal nodes when the off-state leakage is smallest. It was not fixed in the circuit, because nothing in the circuit is wrong and a leakier latch would only move the failure. Operating points tried and their results:

| run (divider alone, pins driven, rst high) | result |
|---|---|
| tt, ss and ff at −40 °C | fails |
| ff at −20, 0 and 25 °C | converges |
| ff at −40 °C with every named node shunted by 10 GΩ | fails |
| ff at −40 °C with `rshunt=1e10` or `1e9` | converges |
| ff at −40 °C with `rshunt=1e11`, `gmin` from 1e-10 to 1e-15, 100 gmin or source steps, or KLU | fails |
| ff at −40 °C with the latches in SLVT | converges |

The divider's benches start the transient from zero (`uic`) with rst high and let the divider settle for a few clk cycles before the first release. A deck that needs an operating point with the divider at −40 °C can take `.options rshunt=1e10`, which adds 70 pA at most to any node at 0.735 V.
