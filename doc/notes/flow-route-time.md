# Flow: the detailed router takes most of an hour on one core

The first whole run of the flow (`flow/config.mk` as committed, `NUM_CORES` = 1) routed clean but took 58.7 CPU minutes and 59.4 minutes of wall time, where the architecture budgets the flow at 10 CPU minutes and the sign-off gives a command bench 30 minutes unless it sets `minutes`. The detailed router took 49.6 CPU minutes: 3.3 for pin access, 10.8 and 12.1 for its first two full iterations (1297 and 147 violations left), 6.8 and 2.6 for the next two (95 and 6), and a stubborn-tile iteration of 13.0 minutes and 6 GB for the last 6 (metal spacing on M1 and M3, shorts on M2 and M3). The global router's own pin access took another 3.0 minutes. The global router saw no congestion (27% demand on M2, 21% on M3), so the time is the router's work per clip on the asap7 rules, not a core too small.

A run with the cells padded by one site on each side in global and detailed placement and a placement density of 0.58 cut both pin-access passes from about 3 minutes to 38 seconds, but its first three routing iterations still took 12.1, 13.8 and 5.7 CPU minutes (1141, 76 and 83 violations left), so padding alone does not bring the flow near its budget; that run was stopped there. Synthesis with area mapping (`ABC_AREA`) or without the full and half adders (`ADDER_MAP_FILE` empty) gave 5348 and 5530 cells against 5263, so the cell count does not come down that way either; the first detailed-route iteration without the adders ran at the same pace.

The flow is kept as it is, with its clean route and its time recorded; the bench needs `minutes` above its hour of wall time, and the run time stands as an open item against the architecture's line.

A third run spread the cells, with a core utilisation of 30% and a placement density of 0.40 against 40% and 0.55, on four threads. Its first routing iteration took 14.1 CPU minutes for 1176 violations left, against 10.8 minutes and 1297 in the committed layout, so a sparser layout does not speed the router either; that run was stopped there.
