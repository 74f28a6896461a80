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

The outputs are taken from `b`. The true output passes through an always-on pass gate and three inverters, and the complement through the state inverter and three equal inverters. Each output drives the steering switches of all 31 pump cells whatever the pump code, 62 fins of SLVT gate on each line (PMOS on `up` and `upb`, NMOS on `dn` and `dnb`, `blocks/cp.sp`). The three inverters taper from the first design's single driver by about two a stage, so the pass gate and the state inverter drive the load they drove before, and the reset loop, which runs from the states through the nand, does not carry the pump's load. A weak cross-coupled pair between the second stages of each pair pulls the pair's crossings together where the large drivers do not override it.

| devices (each of the four outputs unless named) | fins, PMOS / NMOS | reason |
|---|---|---|
| pass gate, `up` and `dn` side | 2 / 2 | with one fin the true output crossed 1 to 2 ps after its complement once both paths drive equal first stages |
| state inverter | 4 / 4 | drives the nand, the keeper and the complement's chain; with three fins and the two-fin pass gate the complement crossed 1 to 2 ps late |
| first stage | 4 / 3 | the first design's driver, so the pass gate's load is as before |
| second stage | 8 / 6 | a fan-out of two |
| driver of `up` and `upb` | 16 / 12 | 62 fins of PMOS switch gate, 20 to 80% in 2.6 to 5.2 ps over the corners |
| driver of `dn` and `dnb` | 16 / 16 | the NMOS switch gates hold their channel charge on the line's falling edge; with 12 or 14 fins pulling down, dn fell 1.7 to 2.2 ps after dnb rose |
| cross-coupled pair on the second stages | 2 / 2, l = 42 nm | weak against the 8 / 6 second stage; on the outputs the 16-fin drivers override it |
| reset delay, second inverter | 5 / 5, l = 48 nm | loads the first delay inverter to centre the pulse between 40 ps at ff −40 °C and 80 ps at ss 125 °C |

The reset pulse is set by the nand, the delay inverters (one fin, then five fins, both at l = 48 nm, so the second loads the first) and the clear gate. Its width scales with the process corner and temperature, from 42.7 ps at ff −40 °C to 76.5 ps at ss 125 °C, so it was centred in the 40 to 80 ps window, with 2.7 ps of room at the bottom and 3.5 ps at the top. No gm/ID table sets a size in this block, because every device is a switch. The note on the drivers' load has the sizings that failed on the way.

## Reset and release

| rst | up, dn | upb, dnb | edge cells |
|---|---|---|---|
| high | low | high | both cleared, input edges ignored |
| falls | stay low | stay high | a cell whose input is high waits for that input to fall |
| low | first rising edge of ref sets up, of fb sets dn | complement | normal tri-state operation |

Raising `rst` in the middle of a pulse ends it within the clear path delay (`rst_to_up_low_ps`).

## Results

Schematic (transistor) simulation, `make bench-pfd`, which runs `python3 -m benches.pfd --corner C --temp T` at tt 25 °C and at each corner at −40 and 125 °C with the deck `benches/pfd.sp`. The inputs come from two-inverter drivers with 20 ps source edges. The outputs drive the pump itself (`blocks/cp.sp`), biased as the loop decks bias it: 10 µA into `ibias` from a source of 10 MΩ with 100 fF of pin and route, `en` high, VCTRL held at the lock level of 0.399 V. The pump code is 31, the heavier of the codes for the detector: the detector's supply draws 6.199 µA at code 31 against 6.178 µA at code 9, the loop's lock code at tt (the first design's detector, tt 25 °C). The dead-zone sweep steps the fb edge from −20 to +20 ps around ref in 4 ps steps and reports the slope of (up width − dn width) against the measured input phase error. To keep the run short the inputs repeat every 2 ns with 0.6 ns high phases, so the 4 ns period of the 250 MHz reference, with its longer hold times on the dynamic nodes, was not simulated.

Where a point has two rows, the first is the first design on the stand-in load of two nmos_lvt nfin=2 gates on every output, as recorded (`python3 -m benches.pfd --corner C` at commit fbde7be, which runs each corner at its own temperature only; at tt it gives the same figures on this machine in 52 CPU seconds), and the second this design on the pump (`make bench-pfd`, this commit). The stand-in bench did not run tt at −40 and 125 °C, ss at −40 °C or ff at 125 °C, so those points have no old figures.

| point | load, run | reset pulse, up / dn (ps) | UP/DN skew, rising / falling edges (ps) | up/upb, dn/dnb crossing skew, worst edge (ps) | dead-zone slope, min to max | slowest output edge, 20 to 80% (ps) | first ref edge after release to up (ps) | rst high to up low (ps) | detector power (µW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 0.70 V 25 °C | stand-in, fbde7be | 54.0 / 54.0 | 0.02 / – | 1.9 / 1.7 | 0.996 to 1.006 | – | 18.6 | 42.7 | – | 52 |
| | pump, code 31 | 55.6 / 56.1 | 0.39 / 0.08 | 0.45 / 0.66 | 0.994 to 1.011 | 3.5 | 29.8 | 52.3 | 7.96 | 142 |
| tt 0.70 V −40 °C | pump, code 31 | 50.1 / 50.4 | 0.22 / 0.11 | 0.38 / 0.43 | 0.993 to 1.004 | 3.0 | 28.0 | 49.0 | 7.75 | 116 |
| tt 0.70 V 125 °C | pump, code 31 | 62.3 / 62.9 | 0.63 / 0.02 | 0.51 / 1.06 | 0.994 to 1.006 | 4.4 | 32.1 | 56.3 | 9.05 | 137 |
| ss 0.665 V −40 °C | pump, code 31 | 61.2 / 61.3 | 0.28 / 0.10 | 0.23 / 0.27 | 0.994 to 1.010 | 3.5 | 33.4 | 59.4 | 6.14 | 115 |
| ss 0.665 V 125 °C | stand-in, fbde7be | 73.6 / 73.6 | 0.02 / – | 2.5 / 2.3 | 0.997 to 1.003 | – | 23.4 | 55.2 | – | – |
| | pump, code 31 | 76.0 / 76.5 | 0.76 / 0.21 | 0.30 / 1.00 | 0.998 to 1.005 | 5.2 | 38.1 | 68.3 | 7.07 | 134 |
| ff 0.735 V −40 °C | stand-in, fbde7be | 41.5 / 41.5 | 0.01 / – | 1.5 / 1.3 | 0.994 to 1.008 | – | 15.6 | 34.3 | – | – |
| | pump, code 31 | 42.7 / 43.2 | 0.23 / 0.31 | 0.51 / 0.54 | 0.989 to 1.018 | 2.6 | 24.6 | 41.8 | 10.01 | 138 |
| ff 0.735 V 125 °C | pump, code 31 | 52.8 / 53.6 | 0.55 / 0.26 | 0.62 / 1.11 | 0.992 to 1.009 | 3.9 | 28.2 | 48.0 | 11.76 | 140 |
| required | | 40 to 80 | ≤ 3 | ≤ 3 | no flat region | | | | | |

At every point no up or dn edge came while rst was held high, and no dn pulse in the cycle that rst clears. The UP/DN skew is the difference of the two input-to-output delays at coincident inputs, on the rising and on the falling edges. Both cells are identical, but their loads are not: `up` and `upb` drive PMOS gates and `dn` and `dnb` NMOS gates, so up rises 0.2 to 0.8 ps after dn and its pulse is 0.2 to 0.8 ps shorter. Mismatch and layout will add to that; the mismatch bench's detector deck carries the same load. The detector power is its supply's mean over the bench's run, whose inputs run at 500 MHz, so it bounds the power at the 250 MHz reference from above. It is under 0.5% of the architecture's 2.7 mW. On the same load the first design drew 4.34 µW at tt 25 °C. CPU is the ngspice run's (the bench's `cpu_s`), one thread, with about eight other runs on the machine; `make bench-pfd` took 15.4 CPU minutes for its seven points.

At the loop's lock code at tt (`python3 -m benches.pfd --corner tt --code 9`, 112 CPU seconds) the detector draws 7.95 µW against 7.96 µW at code 31, and gives 55.6 / 56.2 ps, UP/DN skews of 0.43 / 0.14 ps and pair skews of 0.49 / 0.63 ps. With the first design's detector on the pump at code 31 and tt 25 °C (the deck above with `blocks/pfd.sp` of fbde7be, 100 CPU seconds), the up/upb skew was 4.4 ps and the dn/dnb skew 3.3 ps, over the 3 ps line, the UP/DN skew 2.2 ps, the reset pulse 51.2 / 53.5 ps and the output edges 7 to 11 ps.

## Coincident edges

The model bench's reset pulse, the loop bench's (for its comparison with the model) and the mismatch bench's pulse widths come from one deck, `benches/pfd_coincident.sp`: ref and fb rise together once, 0.7 ns after rst falls, through the same drivers, with the outputs on the pump at code 31 as above. `benches.pfd.coincident_widths` reads its four widths and fails on a missing width or one outside 0 to 0.5 ns; the model and the loop bench take the mean of up and dn, the mismatch bench the mean of each output pair. In the mismatch run the pump on the outputs is the seeded copy.

| point | reset pulse, mean of up and dn (ps) | CPU (s) |
|---|---|---|
| tt 25 °C | 56.04 | 8.3 |
| tt −40 °C | 50.53 | 7.5 |
| tt 125 °C | 62.63 | 6.7 |
| ss −40 °C | 61.65 | 9.9 |
| ss 125 °C | 76.34 | 8.8 |
| ff −40 °C | 43.11 | 9.1 |
| ff 125 °C | 53.21 | 8.3 |

These are the model bench's `Blocks.reset_pulse` called by hand at each point (schematic); the loop bench's `reset_pulse` gives the same 56.04 ps at tt. The first pair after the release gives a pulse 0.0 to 0.4 ps wider than the zero-error cycle of the bench above. The run took about 2.2 CPU seconds on the stand-in load; the pump adds about 6 s to each point of the model bench that runs it, to the loop bench's block runs and to each of the mismatch bench's seven copies. The mismatch deck with the nominal netlist gives 56.06 ps on the up pair and 55.99 ps on the dn pair at tt (9.0 CPU seconds). On the six seeded copies at tt (`benches.mismatch.detector` called by hand for seeds 1 to 6, 48 CPU seconds) the UP and DN widths are 55.17 / 55.02, 55.95 / 56.77, 55.59 / 56.58, 55.62 / 55.09, 54.81 / 55.61 and 56.64 / 55.30 ps, so mismatch moves them apart by −0.99 to +1.34 ps, against −0.85 to +1.29 ps for the first design on the stand-in load (`doc/design/mismatch.md`). The pump is unchanged and draws as before, so with the pump currents of the mismatch record the lock equation (`coctile.mismatch.static_phase_error`) gives −3.35, +7.32, −1.02, +1.20, −3.65 and +4.40 ps, 13.96 ps at 3σ about the mean against the record's 13.24 ps; this is an estimate from those two parts, not the mismatch bench's run. With `cwire` doubled on every net of the deck, the pump's included, the pulse is 93.1 ps at ss 125 °C, 67.3 ps at tt 25 °C and 50.6 ps at ff −40 °C (`Blocks.reset_pulse` by hand at each corner's own temperature, 7 to 8 CPU seconds each), so the open item on the doubled wire (`pfd-reset-wire` in `signoff/pending`) stands: the pulse at ss with doubled wire is 2.2 times that at ff as signed off, over the window's ratio of 2. The model bench, the loop bench and the mismatch bench were not run whole with this detector.
