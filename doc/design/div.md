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

Each flip-flop's input and precharge devices have two fins, its evaluating stack four and its clocked output stack one, so that the precharged middle node falls before qb can follow a rising clk down; with two fins in both stacks a qb that should stay high dipped at every clk edge, and with twice the wire load the counter miscounted at ss (see the note on the false feedback edges). The prescaled clock and fb drivers are four-fin PMOS and three-fin NMOS. No gm/ID table sets a size in this block, because every device is a switch.

## Reset and release

rst enters a reset synchroniser inside `div` before it reaches the flip-flops. The synchroniser is two master-slave flip-flops of static set-reset latches (`div_latchset`) clocked on the falling clk edge, with their data input tied low and rst on every set input. rst high sets both at once, so the divider is held in reset at once whether clk runs or not. After rst falls, the synchronised reset falls just after the second falling clk edge, and the internal reset buffers release the TSPC cells about half a clk cycle before the next rising edge, which is edge 0. The synchroniser runs from a local two-inverter clock buffer, so clk carries one extra one-fin inverter.

While reset, the prescaler is held at q1 = q2 = 0, the counter at c = 0, terminal and fb at 0, and the ratio latches are open. Edge 0 makes the prescaler's first rising edge and moves the counter from 0 to 1, so the first output cycle is one prescaled cycle (two clk cycles) short and makes up the two cycles of the synchroniser. For a release that falls in the clk cycle that runs from one falling edge to the next, with its rising edge at t0, the first fb edge comes at t0 + N clk periods plus the clk-to-fb delay. The first edge therefore lands within half a clk cycle of N clk cycles after the release, plus the delay. A release at a falling clk edge may fall on either side of it, and moves the first edge by one whole clk cycle. In lock the release falls just after a rising clk edge (the reference edge coincides with the feedback edge), half a cycle away from that point.

`benches.div.release_delay(corner, ratio)` returns the first fb edge after a release at a rising clk edge, less N clk periods, with clk at N × 250 MHz. That is the centre of the window, and a release φ cycles later (−0.5 < φ < 0.5) gives the same first edge, so its delay is φ clk periods less.

## Results

Schematic (transistor) simulation. clk and the ratio bits come through two-inverter transistor drivers from 20 ps source edges, rst through the same driver, and fb drives the `pfd` block's fb input. Both benches start the transient from zero with rst high (see the note on the operating point at −40 °C).

### Release

`make div-release` runs `python3 -m benches.div --corner C --parts release` at tt, ss and ff with the deck `benches/div_release.sp`. At N = 12 and clk at 3.0 GHz, rst falls five times, 0, 0.2, 0.4, 0.6 and 0.8 of a clk cycle after a rising clk edge, and is set again after 27 clk cycles. The place of each first fb edge is its time after the release, less 12 clk periods, in clk periods. The table is from `python3 -m benches.div --corner C` with the flip-flop sizes of the note on the output dip. The bench also checks that fb stays low while rst is high and that the cycle after each first edge counts 12, and it fails if any first edge lies a cycle or more from its place.

| figure | tt 0.70 V 25 °C | ss 0.665 V 125 °C | ff 0.735 V −40 °C | required |
|---|---|---|---|---|
| place of the first fb edge at release phases 0, 0.2, 0.4, 0.6, 0.8 (cycles) | +0.150, −0.050, −0.250, +0.550, +0.350 | +0.191, −0.009, −0.209, +0.591, +0.391 | +0.122, −0.078, −0.278, +0.522, +0.322 | within ±1 |
| clk edges from the release to the first fb edge | 12, 12, 12, 13, 13 | 12, 12, 12, 13, 13 | 12, 12, 12, 13, 13 | |
| spread of the place over the five releases (cycles) | 0.800 | 0.800 | 0.800 | below 1 |
| `release_delay` at N = 6, clk 1.5 GHz (ps) | 50.03 | 63.52 | 40.68 | |
| `release_delay` at N = 12, clk 3.0 GHz (ps) | 50.02 | 63.66 | 40.68 | |
| supply power at 3.0 GHz, N = 12 (mW) | 0.0141 | 0.0127 | 0.0169 | ≤ 0.4 |
| CPU time of the whole bench, ratios at 3.0 and 3.6 GHz and the release sweep (minutes, machine loaded) | 27.8 | 27.9 | 27.4 | |

The place falls by 0.2 cycles with every step of the release until the release passes the falling clk edge, where it rises by one whole cycle, so the spread is the 0.8 cycle of the steps and no release lands more than 0.59 cycle from its place. At phase 0 the place is the clk-to-fb delay alone, which is also `release_delay`. One `release_delay` call (one release, N + 2 clk cycles) took 35 CPU seconds at ss and N = 12. The power is the mean current of the divider's own supply over the output cycle after the last release, and does not include the clk input's gate charge, which the buffer's divider driver supplies.

### Ratios

The ratio run releases the divider at N = 6, then steps N through 7, 8, 9, 10, 11, 12 and back to 6, each change about 0.4 of an output cycle into a cycle, for two cycles of each ratio (`python3 -m benches.div --corner C --parts ratios`).

| figure | tt 0.70 V 25 °C | ss 0.665 V 125 °C | ff 0.735 V −40 °C | required |
|---|---|---|---|---|
| output cycles at 3.6 GHz, N = 6 to 12 and back to 6, counting neither old nor new N | | 0 of 18 | | 0 |
| fb edges while rst is high (after the first three clk cycles) | | 0 | | 0 |
| clk edges from the first clk edge after the release to the first fb edge, N = 6 | | 6 | | 6 |

With the synchroniser only the ss ratio run was made (`python3 -m benches.div --corner ss --parts ratios --ghz 3.6`, 8.7 CPU minutes). Its counts were 6 7 7 7 8 8 9 9 9 10 10 11 11 11 12 12 6 6, so every ratio from 6 to 12 was counted, and its clk-to-fb delay was 40.5 ps. Before it, the same run gave no wrong cycle at 3.6 GHz at tt, ss and ff, and none at 3.0 GHz at tt. The toggle run, which found exact N = 7 counts up to 6.0 GHz at ss (`python3 -m benches.div --corner ss --parts toggle`), was made before the synchroniser and was not repeated. The synchroniser's release must reach the TSPC cells within half a clk cycle of the falling clk edge, and the release runs above show that it does at 3.0 GHz at every corner. It was not run at 3.6 GHz.
