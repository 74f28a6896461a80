# Divider: false feedback edges at ss with twice the wire load

With every `cwire` of `div`, `ring` and `pfd` doubled, the ten-cycle transistor run at ss 125 °C gave feedback edges 2, 4 or 6 clk cycles apart instead of 12, and the loop bench stopped with "a reference edge has no feedback edge within half a period" (wire-load study, `python3 -m benches.settling --corner ss` in the study's 2× copy). The divider alone shows it: `python3 -m benches.div --corner ss --parts ratios --ghz 3.0` with only `div`'s wire load doubled counted 59 of 59 output cycles wrong (schematic).

The cause is in `div_tspc`. When clk rises on a cell whose first stage is high, the precharged middle node must fall before the clocked output stack can pull qb down, and with the old sizes it lost that race: a qb that should stay high dipped at every rising clk edge, to 0.18 V at ss 125 °C even at 1× (`q2b` of the prescaler, probe of the divider at 3.0 GHz, N = 12). The count itself stayed right (the terminal flop's true edges came every 12 clk cycles at both scales, wire-load study note on the fb glitch), but the output flop's dip reached the fb driver, which turned it into a pulse on `fb` at every prescaled edge: 0.09 V at 1× and 0.35 V at 2×, over half the supply, so the divider bench and the loop bench took the pulses as feedback edges, and the detector would too.

The evaluating stack (`Nmid_n`, `Nmid_nc`) now has four fins and the output stack (`Nout_nc`, `Nout_n`) one, so middle falls about four times faster than qb can follow. With twice the wire load the dip now stops at 0.45 V (65% of vdd) at ss 125 °C, the dips of the other flops' outputs stay above half the supply too, and `fb` has no pulse between its edges. The price is the falling edge of qb, which puts 10 to 24 ps on the clk-to-fb delay:

| figure, `python3 -m benches.div --corner C` (schematic) | tt | ss | ff |
|---|---|---|---|
| wrong output cycles at 3.0 and 3.6 GHz, N = 6 to 12 and back, before / after | 0 / 0 | 0 / 0 | 0 / 0 |
| the same, with `div`'s wire load doubled, before / after (the pulses counted as edges) | | 59 of 59 / 0 of 18 (3.0 GHz), 0 of 18 (3.6 GHz) | |
| clk-to-fb delay at 3.0 GHz (ps), before / after | 31.0 / 50.5 | 39.6 / 64.2 | 25.1 / 41.3 |
| farthest first edge from its place over five release phases (cycles), after | 0.55 | 0.59 | 0.52 |
| divider supply power at 3.0 GHz (mW), after | 0.0141 | 0.0127 | 0.0169 |

The delay is a fixed lag inside the loop, 1.6% of a reference period at ss, and the release place stays well inside one output cycle. The after runs took 27 to 28 CPU minutes a corner with the machine loaded; the toggle run up to 6.0 GHz was not repeated.
