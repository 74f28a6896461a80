# PFD

The phase-frequency detector is a tri-state detector with two precharged edge cells, a nand of their states, a two-inverter delay and a clear gate that also takes `rst`. All devices are LVT at full supply, and no kit cell is used (see the note on kit-cell run time).

## Circuit

| port | direction | function |
|---|---|---|
| ref | in | reference clock, rising edge active |
| fb | in | divider output, rising edge active |
| rst | in | high clears both cells and holds up and dn low, upb and dnb high |
| up, upb | out | complementary pair for the pump's up switch |
| dn, dnb | out | complementary pair for the pump's down switch |
| vdd, vss | supply | full supply |

Each edge cell has a node `a`, precharged high through two series PMOS devices gated by `clear` and by the input, and a node `b` that falls when the input rises while `a` is high. The state (`up_state`, `dn_state`) is `b` inverted. When both states are high the nand falls, and after the delay the clear gate pulls both `a` nodes low, which pulls `b` high and ends both pulses. Because `a` is precharged only while its input is low, an input that is already high when `clear` or `rst` falls is not counted, so after a release the first rising edge of each input starts its output. Weak keepers on `a` (gated by `b`) and on `b` (gated by the state) hold the dynamic nodes during long input phases at 125 °C.

The outputs are taken from `b`. The true output passes through an always-on one-fin pass gate and a driver inverter, and the complement through the three-fin state inverter and an equal driver. A weak cross-coupled inverter pair between the two outputs pulls their crossings together. The drivers (four-fin PMOS, three-fin NMOS) drive two nfin=2 switch gates each.

The reset pulse is set by the nand, the delay inverters (one fin, then four fins, both at l = 48 nm, so the second loads the first) and the clear gate. Its width scales with the process corner, so it was centred between the ff limit of 40 ps and the ss limit of 80 ps. No gm/ID table sets a size in this block, because every device is a switch.

## Reset and release

| rst | up, dn | upb, dnb | edge cells |
|---|---|---|---|
| high | low | high | both cleared, input edges ignored |
| falls | stay low | stay high | a cell whose input is high waits for that input to fall |
| low | first rising edge of ref sets up, of fb sets dn | complement | normal tri-state operation |

Raising `rst` in the middle of a pulse ends it within the clear path delay (`rst_to_up_low_ps`).

## Results

Schematic (transistor) simulation, `make bench-pfd` (`python3 -m benches.pfd --corner C`), inputs from two-inverter drivers with 20 ps source edges, each output loaded by two nmos_lvt nfin=2 gates as a copy of the pump's switch pair. The dead-zone sweep steps the fb edge from −20 to +20 ps around ref in 4 ps steps and reports the slope of (up width − dn width) against the measured input phase error. To keep the run short the inputs repeat every 2 ns with 0.6 ns high phases, so the 4 ns period of the 250 MHz reference, with its longer hold times on the dynamic nodes, was not simulated.

| figure | tt 0.70 V 25 °C | ss 0.665 V 125 °C | ff 0.735 V −40 °C | required |
|---|---|---|---|---|
| reset pulse, up / dn (ps) | 54.0 / 54.0 | 73.6 / 73.6 | 41.5 / 41.5 | 40 to 80 |
| up to dn skew at zero phase error (ps) | 0.02 | 0.02 | 0.01 | ≤ 3 |
| up/upb crossing skew, worst edge (ps) | 1.9 | 2.5 | 1.5 | ≤ 3 |
| dn/dnb crossing skew, worst edge (ps) | 1.7 | 2.3 | 1.3 | ≤ 3 |
| dead-zone slope, min to max over −20 to +20 ps | 0.996 to 1.006 | 0.997 to 1.003 | 0.994 to 1.008 | no flat region |
| up or dn edges while rst is high | 0 | 0 | 0 | 0 |
| first ref edge after release to up (ps) | 18.6 | 23.4 | 15.6 | |
| rst high to up low (ps) | 42.7 | 55.2 | 34.3 | |

The up to dn skew is the difference of the two input-to-output delays with coincident inputs. Both cells are identical copies with equal loads, so it stays below 0.03 ps in the schematic, and mismatch and layout will set the real figure. Mismatch was not run. At ff the reset pulse is only 1.5 ps above its lower limit, so any change that shortens the clear path must be checked at ff first.
