# Ring bench: each temperature end run twice a corner

The sign-off runs the ring bench at −40 and 125 °C of every corner, and each point ran its own end and then the other end for the aim rule and the gain and pump at both ends. The two points of a corner therefore ran the same two ends, and each end's runs were made twice. In the two-core sign-off of commit 792cb60 the bench took 4.3 to 5.5 ngspice CPU minutes a point and 29.8 in all, 44 runs a point at tt and ff and 36 at ss. No row of the configuration holds a figure that needs both ends: the rows read `f_min_ghz`, `f_max_ghz` and `overlap_min_pct`, which come from the point's own end.

The 125 °C point now runs its own end alone and prints a `# note:` line that says so. The figures that need both ends (the aim margins, `other_temp_c`, the other end's band lines, `vctrl_at_3ghz_other_v`, `kvco_at_3ghz_other_ghz_per_v`, `kvco_at_3ghz_cold_to_hot`, `icp_at_3ghz_other_ua` and the `icp_kvco_*` lines) are printed at the −40 °C point, which runs 125 °C as its other end. A point between the ends, run by hand, still runs 125 °C as its other end. The pump code and its current at the own end are still printed at 125 °C.

| run | runs | `ngspice_cpu_minutes` | CPU of the process |
|---|---|---|---|
| tt 125 °C in the two-core sign-off of commit 792cb60, both ends | 44 | 5.506 | not recorded alone |
| tt 125 °C by hand, own end alone (`python3 -m benches.ring --corner tt --temp 125`, one process beside other simulations on the 8-core machine, schematic) | 23 | 2.204 | 139.2 s by `/usr/bin/time` (user 137.90 s, system 1.34 s), 138.1 s of wall time |

Every figure that the run by hand prints is the sign-off's to the printed digits: f_min 0.876329 GHz, f_max 3.96726 GHz, overlap 59.1783%, each own band line, the duty cycle (47.5442 to 48.4189%), the VREG error (4.45116 mV), band 0 at 0.363873 V for 3.0 GHz with Kvco 10.5827 GHz/V, the powers, pump code 9 and 25.2 µA. The 3.3 CPU minutes saved are the 21 runs at −40 °C, their starting-guess run and the pump's run at −40 °C; the split comes from two runs under different loads, and the bench's CPU moves by 10 to 20% from one run to the next (`doc/design/ring.md`). The 125 °C points of ss and ff were not run after the change.

In the sign-off of commit 7ab5ea4 (`taskset -c 0,1 /usr/bin/time bash .ci/run` on a clean clone, two cores) the 125 °C points took 1.98, 2.27 and 1.97 CPU minutes at tt, ss and ff and the −40 °C points 3.85, 3.74 and 4.87, 18.7 in all against 29.8 in that of commit 792cb60, with the same range, overlap and aim-margin figures.
