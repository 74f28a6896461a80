# Lock time set by the feedback period

The first test of `lock_time` with a ±50 ps window on an error of 500 ps · exp(−t / 50 ns) expected lock at 50 ns · ln(10) = 115 ns and got 120 ns, more than one reference period late. The measurement was right: while the error decays, each feedback period is short by about e · T / τ, and at 112 ns that is 4.1 ps, over the ±0.1% (4 ps) period tolerance, so the period condition, not the phase window, set the lock edge. The period condition binds whenever the error is larger than tolerance · τ, which for the ±25 ps window means any settling time constant under 25 ns. The test now loosens the tolerance to 0.2% when it widens the window, and the design record states the rule, because a 7.5 MHz loop settles with τ near 21 ns and its lock time on transistors may be set by the period condition.
