# Divider

The feedback divider is a TSPC 2/3 prescaler at the full clk rate followed by a three-bit TSPC counter on the prescaled clock, in the pulse-swallow form N = 2P + S with P = N >> 1 = 3 to 6 and S = N & 1. The counter counts P prescaled cycles and asks for one divide-by-3 cycle in the last of them when S is set. A Vaucher chain of 2/3 cells was not used because each of its cells samples its ratio bit at a different time, so a ratio changed in the middle of a cycle can give one cycle of a mixed ratio, and its first cycle after a reset depends on the state of every cell. The synchronous counter makes both the release count and the ratio change exact by construction.

## Ports

| port | direction | function |
|---|---|---|
| clk | in | output clock from the buffer's divider driver, full swing, 1.5 to 3.0 GHz |
| rst | in | high holds the divider in its start state with fb low at once; its release is taken on the second falling clk edge |
| r0 to r3 | in | ratio N in binary, r0 the LSB, N = 6 to 12 |
| fb | out | divided clock for the PFD, rising edge once every N clk cycles |
| vdd, vss | supply | full supply |

## Circuit

The prescaler holds two TSPC flip-flops clocked by clk, `q1 <= nor(q1, q2)` and `q2 <= q1 and swallow`. With `swallow` low it divides by 2, and with `swallow` high for one prescaled cycle it stretches that cycle to 3 clk periods. Each flip-flop is a nine-transistor TSPC cell with a two-input nand merged into its first stage (`div_tspc`), so the prescaler loop has no separate gate.

The counter flip-flops (`div_tspc`, reset to 0) hold c, with `c <= terminal ? 0 : c + 1`. A fourth flip-flop computes `terminal <= (c + 2 == P)`, so `terminal` is high during the last prescaled cycle of an output cycle, and `swallow = terminal and S`. The output flip-flop registers `terminal` once more, so fb rises on the prescaled edge that starts a new output cycle and stays high for one prescaled cycle (two clk periods). The increment and compare logic are static LVT gates of one and two fins.

P and S come from four static latches that are open while fb or rst is high. The first prescaled cycle of every output cycle never reaches the terminal count (P is at least 3), so a ratio that changes while the latches are open only affects the cycle that has just begun, and a ratio that changes while they are shut waits for the next cycle. Every output cycle therefore counts exactly the old or the new N.

All flip-flops are sized at two fins. The prescaled clock and fb drivers are four-fin PMOS and three-fin NMOS. No gm/ID table sets a size in this block, because every device is a switch.

## Reset and release

rst enters a reset synchroniser inside `div` before it reaches the flip-flops. The synchroniser is two master-slave flip-flops of static set-reset latches (`div_latchset`) clocked on the falling clk edge, with their data input tied low and rst on every set input. rst high sets both at once, so the divider is held in reset at once whether clk runs or not. After rst falls, the synchronised reset falls just after the second falling clk edge, and the internal reset buffers release the TSPC cells about half a clk cycle before the next rising edge, which is edge 0. The synchroniser runs from a local two-inverter clock buffer, so clk carries one extra one-fin inverter.

While reset, the prescaler is held at q1 = q2 = 0, the counter at c = 0, terminal and fb at 0, and the ratio latches are open. Edge 0 makes the prescaler's first rising edge and moves the counter from 0 to 1, so the first output cycle is one prescaled cycle (two clk cycles) short and makes up the two cycles of the synchroniser. For a release that falls in the clk cycle that runs from one falling edge to the next, with its rising edge at t0, the first fb edge comes at t0 + N clk periods plus the clk-to-fb delay. The first edge therefore lands within half a clk cycle of N clk cycles after the release, plus the delay. A release at a falling clk edge may fall on either side of it, and moves the first edge by one whole clk cycle. In lock the release falls just after a rising clk edge (the reference edge coincides with the feedback edge), half a cycle away from that point.

`benches.div.release_delay(corner, ratio)` returns the first fb edge after a release at a rising clk edge, less N clk periods, with clk at N × 250 MHz. That is the centre of the window, and a release φ cycles later (−0.5 < φ < 0.5) gives the same first edge, so its delay is φ clk periods less.

## Results

Schematic (transistor) simulation with `make bench-div` (`python3 -m benches.div --corner C`). clk and the ratio bits come through two-inverter transistor drivers from 20 ps source edges, and fb drives the `pfd` block's fb input. The ratio run releases the divider at N = 6, then steps N through 7, 8, 9, 10, 11, 12 and back to 6, each change about 0.4 of an output cycle into a cycle, for two cycles of each ratio.

| figure | tt 0.70 V 25 °C | ss 0.665 V 125 °C | ff 0.735 V −40 °C | required |
|---|---|---|---|---|
| output cycles at 3.0 GHz, N = 6 to 12 and back to 6, counting neither old nor new N | 0 of 18 | | | 0 |
| the same at 3.6 GHz | 0 of 18 | 0 of 18 | 0 of 18 | 0 |
| fb edges while rst is high (after the first three clk cycles) | 0 | 0 | 0 | 0 |
| clk edges from edge 0 to the first fb edge after release at N = 6 | 6 | 6 | 6 | 6 |
| clk edges from edge 0 to the first fb edge, N = 12, releases at 0.25, 0.5, 0.75 of a clk period | 12, 12, 12 | 12, 12, 12 | | 12 |
| clk-to-fb delay (ps) | 31.4 | 40.1 | 25.5 | |
| highest clk tested with exact N = 7 counts (GHz) | | ≥ 6.0 | | ≥ 3.6 at ss |
| supply power at 3.0 GHz, N = 12 (mW) | 0.013 | 0.012 | | ≤ 0.4 |

The toggle figure is the highest frequency of the sweep 3.6, 4.2, 4.8, 5.4 and 6.0 GHz at which the whole divider still counts 7 exactly (`python3 -m benches.div --corner ss --parts toggle`), so the limit of the 2/3 cell at ss lies at 6.0 GHz or above. The power is the mean current of the divider's own supply over one output cycle at 3.0 GHz and N = 12 (`--parts release`, tt and ss). It does not include the clk input's gate charge, which the buffer's divider driver supplies.

The tt 3.0 GHz, ss and toggle runs were made before the bench started its transient from zero (`uic`, see the note on the ff operating point), and the ff and tt 3.6 GHz runs after it; the deck is otherwise the same. Started from zero, fb crosses mid-supply once in the first clk cycle before rst has settled the flops, so the bench counts fb edges only after the release and checks separately that fb stays low from the third clk cycle to the release. The figures of the ratio runs in the table were taken with that measurement from the runs' waveforms. The release and power runs were not made at ff, and the ratio run was not made at 3.0 GHz at ss and ff.
