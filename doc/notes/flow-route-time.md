# Flow: the detailed router takes most of an hour on one core

The first whole run of the flow (`flow/config.mk` as committed, `NUM_CORES` = 1) routed clean but took 58.7 CPU minutes and 59.4 minutes of wall time, where the architecture budgets the flow at 10 CPU minutes and the sign-off gives a command bench 30 minutes unless it sets `minutes`. The detailed router took 49.6 CPU minutes: 3.3 for pin access, 10.8 and 12.1 for its first two full iterations (1297 and 147 violations left), 6.8 and 2.6 for the next two (95 and 6), and a stubborn-tile iteration of 13.0 minutes and 6 GB for the last 6 (metal spacing on M1 and M3, shorts on M2 and M3). The global router's own pin access took another 3.0 minutes. The global router saw no congestion (27% demand on M2, 21% on M3), so the time is the router's work per clip on the asap7 rules, not a core too small.

A run with the cells padded by one site on each side in global and detailed placement and a placement density of 0.58 cut both pin-access passes from about 3 minutes to 38 seconds, but its first three routing iterations still took 12.1, 13.8 and 5.7 CPU minutes (1141, 76 and 83 violations left), so padding alone does not bring the flow near its budget; that run was stopped there. Synthesis with area mapping (`ABC_AREA`) or without the full and half adders (`ADDER_MAP_FILE` empty) gave 5348 and 5530 cells against 5263, so the cell count does not come down that way either; the first detailed-route iteration without the adders ran at the same pace.

The flow is kept as it is, with its clean route and its time recorded; the bench needs `minutes` above its hour of wall time, and the run time stands as an open item against the architecture's line.

A third run spread the cells, with a core utilisation of 30% and a placement density of 0.40 against 40% and 0.55, on four threads. Its first routing iteration took 14.1 CPU minutes for 1176 violations left, against 10.8 minutes and 1297 in the committed layout, so a sparser layout does not speed the router either; that run was stopped there.

## On the lean logic

The lean logic of commit 951fd8c synthesises to 3954 cells, 484 flip-flops and 503.42 µm² against the first logic's 5263 cells, 631 flip-flops and 729 µm². Its whole flow on one core (`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk NUM_CORES=1 finish`, by hand) routed clean in 50.1 CPU minutes, against the architecture's 20 and the 30 that the lean logic was to reach. The detailed router took 39.3 of them: its pin access 4.1, then 9.6, 12.8, 8.2 and 3.9 CPU minutes for four iterations (956, 168, 121 and 0 violations), and the global router 5.0. A quarter fewer cells made the first iteration only 11% shorter and the second 5% longer, so the router's time does not follow the cell count either.

Three more attempts were run by hand and stopped before their end, the denser core on the logic of commit 951fd8c and the other two on the logic as signed off at commit 9fdc26b (3938 cells), which differs from it by the `locked` and STATUS decode alone.

| attempt | first iteration | second iteration | after it |
|---|---|---|---|
| as committed (40% core utilisation, density 0.55), commit 951fd8c, one thread | 9.6 CPU minutes, 956 violations left | 12.8, 168 left | 8.2 and 3.9 to 0 violations |
| as committed, commit 9fdc26b in the sign-off, two threads | 8.5, 1032 left | 9.0, 123 left | 3.9 and 0.4 to 0 violations |
| a denser core, 60% and density 0.72 | pin access 4.3 CPU minutes, then no faster than the committed run at 60% of the first iteration | | stopped in the first iteration |
| the global router's layer adjustment at 0.5 against the platform's 0.25, one thread | 9.1, 894 left | 10.8, 83 left | 3.7 to 56 and under a minute to 6, then 1 violation that two more iterations kept, stopped in the stubborn-tile iteration |
| the same with the routing layers ending at M5 | 9.1, 1135 left | 10.7, 119 left | stopped |

None brings the route near the 20 to 30 CPU minutes, and the same logic routed in 25.5 CPU minutes in the sign-off against 39.3 for the logic of commit 951fd8c, so the router's time varies by a third from one netlist to the next while the settings move it less. The flow is kept as committed; in the sign-off it took 35.0 CPU minutes in all. It runs in the sign-off on two threads, which brings its wall time under the loop points' while its CPU minutes count in full, and the time stands as an open item (`flow-budget`).

## Padding and the flip-flop without a true output

Pin access ran twice, once in the global router's step and once in the detailed router's, 3.5 CPU minutes each on the abutted rows of the logic as signed off at commit 9fdc26b, and the flip-flops without a reset were `DFFHQx4`. Three whole flows of that logic ran by hand side by side on two threads each, with three to seven processes on the machine's eight cores:

| attempt | pin access (global, detailed) | detailed-route iterations | flow in all |
|---|---|---|---|
| a site of padding either side in detailed placement | 0.6, 0.5 | 7.5, 9.5, 5.9, 2.7, 0.3 | 32.6 CPU minutes |
| a site of padding either side in global and detailed placement | 0.6, 0.5 | 6.9, 9.0, 4.9, 2.5 | 30.2 |
| `DFFHQx4` barred, so that the flops without a reset map to `DFFHQNx1` (4087 cells, 498.9 µm²) | 3.5, 2.3 | 7.8, 9.4, 5.1, 0.9 | 33.3 |
| both, as now committed | 0.5, 0.6 | 7.3, 7.9, 3.6, 0.6 | 27.0 |

Padding takes pin access from minutes to seconds, since the cells no longer abut and each has its own access points; the iterations route as before. The committed flow pads by one site in both placements and maps the flops without a reset to `DFFHQNx1`, as the plan has them; by hand it routes clean with setup slack 147.07 and 334.93 ps and hold slack 44.97 and 20.52 ps at the slow and fast Liberty, 113.91 µW in standby and 384.81 µW in lock (`python3 -m benches.flow --routed` on that run). Its 27.0 CPU minutes lie inside the 30 asked of the lean logic and over the architecture's 20, and the same flow on one thread took 27.0 CPU minutes as well (27.0 minutes of wall time), so the sign-off keeps two threads.
