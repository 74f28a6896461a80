# Pump: UP/DN matching under mismatch

The fixed-seed mismatch run at tt (`python3 -m benches.mismatch --corner tt`, schematic) spread the pump's UP/DN mismatch at code 9 and 0.399 V with 20.6% sigma, and the static phase error row read 40.1 ps at 3σ against 20 ps (note on the pump's replica). The two-unit replica carried 75% of the variance and the 8-unit cell's sink and source most of the rest. Every source and sink ran undegenerated in weak inversion (gm/ID 22.6 for the PMOS and 23.7 for the NMOS at tt, tables/gmid_tt.csv), where the current moves by more than 2% a millivolt of threshold.

At 42 nm the density does not help. gm/ID times the square root of the current a fin, which sets a device's current spread at a given unit current, stays between 16 and 27 from 0.25 to 15 µA a fin (tables/gmid_tt.csv). A longer channel lowers gm/ID only by spending the headroom on overdrive, and a sweep of the RVT devices at 84 to 336 nm (a scratch deck at tt and ss, not kept) halved the spread only at 336 nm, where the PMOS at 0.5 to 1 µA a fin at ss needs more than the 0.2 V that the window leaves it. A resistor in the source spends the same headroom better, because the current's threshold sensitivity falls by 1 + gm·R while the ideal resistor adds no mismatch of its own.

The fix is therefore:

| change | why |
|---|---|
| 50 mV of degeneration under every PMOS on `vbp` (`Rsrc` 25 kΩ/w, `Rrs`, `Rpd`, each 100 kΩ·fin over its fins) | gm·R 1.1 at tt; the source keeps about 0.13 V at ss with VCTRL at 0.46 V, so more was not tried |
| 100 mV under every sink (`Rsnk` 50 kΩ/w, `Rrn`, and the diode `Rnds`, 100 kΩ·fin over its fins) | gm·R 2.4 at tt; the sinks keep 0.17 V at ss with VCTRL at 0.32 V |
| replica of eight units (`Nrs` 32 fins, `Nrn` 16, switches 16) | its share falls by two in sigma for 12 µA more supply current |
| the sinks on a line of their own, `vbns`, with the degenerated diode `Nnds` fed by `Nrcs` (half of `Nrc`) less `Nshare_sink_half` | the trim tail `Nct` has only 0.1 V at VCTRL = 0.32 V and cannot take the drop, so it, `Npf` and the follower's sink stay on the undegenerated `vbnp` |
| share diode `Nshare_diode` 8 fins, `Nshare_sink` 8 fins, `Nshare_sink_half` 5 fins | the sink line takes 1.25 µA of share from 6.2 µA, so its current rises by 1.93 at tt between −40 and 125 °C, against 1.94 before (operating points at code 16 and 0.39 V; 1.89 with a 1 µA share) |
| `Npf` 11 fins | the degenerated `Npd` sits 55 mV lower, and with 10 fins the trim pair ran at the end of its range with `rep` 30 to 50 mV below the dump node |

Figures before and after, schematic:

| figure | run | before | after |
|---|---|---|---|
| pump mismatch sigma from the devices' shares | `make mismatch-pump-shares`, tt, 1.1 CPU minutes | 20.6% | 5.33% |
| `mismatch_static_phase_error`, 3σ over six seeds | `python3 -m benches.mismatch --corner tt`, 4.3 and 2.9 CPU minutes | 40.10 ps, missed | 8.99 ps, met |
| UP/DN mismatch of the six seeds | the same | −24.7 to +27.7% | −5.3 to +8.1% |
| Icp at the lock point, code 9, 0.399 V, nominal | the same | 17.93 µA | 17.70 µA |
| worst deviation over the window, tt / ss / ff | `make bench-cp`, 12.3 CPU minutes after | −1.83 / −1.80 / −1.98% | −0.79 / −1.29 / −0.73% |
| worst UP/DN mismatch over the window, tt / ss / ff | the same | −1.09 / −2.81 / −0.85% | +0.25 / +2.40 / +0.19% |
| start-up, tt / ss / ff | the same | 64.1 / 77.4 / 47.4 ns | 64.1 / 77.4 / 47.3 ns |
| supply power, code 14, tt | the same | 0.149 mW | 0.162 mW |
| Icp·Kvco, hot over cold, worst | `make gain-cp`, 8.2 CPU minutes after | −3.3% | −4.6% (ff band 1) |
| pump share of the jitter at ss 125 °C (model estimate) | `python3 -m benches.noise --corner ss`, 4.6 CPU minutes, with `coctile.loopmodel.jitter` | 0.94 ps | 0.45 ps |

The seeds' spread agrees with the shares (sample sigma 5.2%). The detector's pulse was left as it is: the pump alone reaches the aim, so `blocks/pfd.sp` was not changed. The cost is 13 µW of supply at code 14 and 1.3% less Icp at the lock point, and the bench's draws for the regulator and the comparator, which come after the pump's, moved with the pump's new devices.
