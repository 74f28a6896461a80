# Pump: UP/DN matching at the fast corner

The pump's PMOS bias is trimmed by a replica loop so that the replica's source current equals its sink current at the dump voltage. As long as the loop stays inside its range, the UP/DN mismatch of a seeded copy comes only from the offsets that the loop cannot see, which are those of the cells' sources and sinks and of the replica's own devices. At ff −40 °C the static phase error with mismatch read 22.07 ps in the sign-off of commit 89ee1df, against the specification's 20 ps (the settled loop's +3.93 ps, the seeds' shifts of mean +4.78 and sigma 5.76 ps, seed 6 at +11.62 ps), with the seeds' UP/DN mismatch reaching +14.3 and −18.6%.

## Cause

The devices' shares at the ff lock point (`make mismatch-pump-shares-ff`, one device at a time at +1σ, code 9, 0.3851 V, schematic) add up to an UP/DN sigma of 6.75%, while the six seeds spread with a sample sigma of 13.1%. The largest seeds were therefore not sums of small shares. Operating points of the seeds' pump decks with the replica node printed (the bench's `mismatch_pump.sp` with one print line added, run by hand and not kept) show that the trim loop had left its range in seeds 1, 3 and 6 at every corner. Inside its range `rep` sits within a few tens of millivolts of the dump node. Beyond it the trim pair has its whole tail on one side, `vbp` is no longer trimmed, and every offset on the PMOS bias path reaches the UP current.

| corner | `rep` − dump, nominal and seeds 1 to 6, before (mV) | after (mV) |
|---|---|---|
| tt 25 °C | +6.8, +144.1, +16.3, −73.9, +26.5, +41.1, −205.3 | +5.5, +13.9, −14.6, −8.8, −2.7, +11.4, −14.2 |
| ss 125 °C | +9.1, +73.9, +16.4, −47.6, +21.7, +37.1, −97.9 | −1.1, +7.5, −19.0, −14.3, −5.4, +8.0, −19.9 |
| ff −40 °C | +6.7, +258.0, +18.3, −174.1, +35.1, +43.5, −254.9 | +6.0, +14.4, −14.3, −8.5, −2.5, +10.6, −13.3 |

The pair must supply the difference between the current that `Npd` needs for the replica's source to match its sink and the fixed 11 µA of `Npf`. `Npf` sat undegenerated on `vbnp`, which has its own diode `Nnd`, feed `Nrc` and share, while the replica sink hangs on `vbns`, so the offsets of all of these devices moved that difference at full weight. At ff −40 °C the RVT devices run at gm/ID 28 to 31 at 0.5 to 1 µA a fin, against 22 to 24 at tt (tables/gmid_ff.csv, tables/gmid_tt.csv), so the same offsets move their currents about 30% more. The ±4 µA range, whose tail is on `vbnp` as well, then holds fewer sigma, and the untrimmed seeds grew from +5.6 and −9.9% at tt to +14.3 and −18.6% at ff (seeds 1 and 6).

Inside the range the loop removes all of those shares. What remained at ff before the change were the replica's source `Nrs` (−3.49% at +1σ), the 8-unit cell's source (+3.21%) and sink (−2.94%), the replica's sink `Nrn` (+3.12%) and the 1-unit cell's source and sink (+1.16 and −1.06%), together 95% of the variance. The steering switches, the gate selection, the trim pair, the follower and the bias core each carry less than 1.5% of it. The sinks' degeneration is 80 mV at ff (100 mV × `rscale`) and the sources' 40 mV, so with gm/ID at 30 the source's current moves by 1.36% a millivolt of offset and the sink's by 0.88% (from the shares), about a quarter more than gm/ID over 1 + gm·R gives at tt (1.06 and 0.70%).

## Fix

| change | reason |
|---|---|
| `Npf` on `vbns` with the sinks' degeneration (`Rpf` 9.09 kΩ × `rscale`) | its current moves with the replica sink that the PMOS side must match and its own offset is degenerated, so the pair trims only a small difference; `rep` stays within ±20 mV of the dump node in every seed at every corner |
| replica of sixteen units (`Nrs` 64 fins, `Nrn` 64 fins of 84 nm, switches 32 fins, `Rrs` 1.5625 kΩ, `Rrn` 3.125 kΩ), `Crep` 80 fF | the replica's variance halves against eight units for 16 µA more supply current; `Crep` doubles with the replica's transconductance, so the trim loop keeps its crossover |
| sinks of 4w fins at 84 nm, with `Nnds` (10 fins), `Npf` (22) and `Nrn` (64) at the same density | the same width over length and gate voltage as the 42 nm sink (0.346 V at 0.5 µA a fin against 0.351 V at 1 µA a fin, tt, a DC sweep), gm/ID 24.8 against 23.6, and twice the fins halve the sink's offset variance; the degeneration stays at 100 mV, so the drain headroom is the same |

The sources were left at 4w fins of 42 nm. Sources of 8w fins at 84 nm, with `Npd` and `Nrs` likewise, took the ff row to 11.62 ps (sigma 2.46 ps) and raised the standby leakage into VCTRL at 125 °C by 0.7 to 1.1% against the circuit taken, but they put four times the gate capacitance on `vbp`, the second pole of the trim loop, whose stability and wake were not run, so they were not taken. A replica of 24 units moved the largest seeds at ff by only 0.6 to 0.7 points of mismatch (seed 2 −13.0 to −12.4%, seed 5 +8.0 to +7.3%) for another 16 µA, and the detector deck of seed 6 at ff stopped at its operating point with a time step too small at the reference driver, so it was not taken either.

## Results

Schematic. The row is formed as the loop bench forms it (`benches.mismatch.lock_copies` at each corner's lock level and pump code from the sign-off of commit 89ee1df, then `benches.mismatch.static_row` with that sign-off's settled offset, +1.934, +0.579 and +3.932 ps), by hand with a short script around those two calls.

| corner (level, code) | row before | mean, sigma before | worst seed before | row after | mean, sigma after | worst seed after | UP/DN mismatch of the seeds, before | after |
|---|---|---|---|---|---|---|---|---|
| tt 25 °C (0.3990 V, 9) | 16.05 ps | +2.91, 4.38 ps | seed 2, +9.41 ps | 11.81 ps | +2.57, 3.08 ps | seed 2, +8.37 ps | −10.8 to +7.8% | −9.2 to +4.7% |
| ss 125 °C (0.3929 V, 10) | 14.31 ps | +1.18, 4.38 ps | seed 2, +8.52 ps | 12.01 ps | +1.33, 3.56 ps | seed 2, +8.36 ps | −7.9 to +7.1% | −8.2 to +2.7% |
| ff −40 °C (0.3851 V, 9) | 22.07 ps | +4.78, 5.76 ps | seed 6, +11.62 ps | 13.38 ps | +4.36, 3.01 ps | seed 2, +9.78 ps | −18.6 to +14.3% | −11.4 to +6.5% |

The detector's pulse widths on the seeded pump are the same before and after to 0.01 ps at every seed and corner, since the steering switches did not change. The nominal copy's current at the lock point rose by 0.2% at tt and ff (17.70 to 17.74 µA and 17.60 to 17.63 µA UP) and its UP/DN mismatch fell from +0.50 to 0.00% at ss.

The change also moves the settled offset. The detector and pump's own lock point (`python3 -m benches.lock_point --corner C --level V --code K --steps 8`, the levels and codes of `make lock-point`, 8 ps largest step) moved as below; added to the sign-off's settled offset, it leaves the rows at 11.78, 12.36 and 13.32 ps.

| corner | lock point before | after | move |
|---|---|---|---|
| tt 25 °C | +1.834 ps | +1.807 ps | −0.03 ps |
| ss 125 °C | +0.330 ps | +0.688 ps | +0.36 ps |
| ff −40 °C | +4.543 ps | +4.477 ps | −0.07 ps |

The devices' shares at ff (`make mismatch-pump-shares-ff`) fell from 6.75% to 5.05% of UP/DN sigma, with the 8-unit cell's source (+3.21% at +1σ, 40% of the variance), the replica's source (−2.46%), the 8-unit cell's sink (−2.11%) and the replica's sink (+1.59%) the largest.

The pump's own bench, schematic, before and after (`make bench-cp` at tt 25 °C, ss 125 °C and ff −40 °C, `make window-cp-cold` at ss −40 °C and `python3 -m benches.cp --window --corner ff --temp 125`):

| figure | tt 25 °C | ss 125 °C | ff −40 °C | ss −40 °C | ff 125 °C |
|---|---|---|---|---|---|
| Icp, code 14, UP / DN at 0.39 V, before (µA) | 27.52 / 27.47 | 30.90 / 30.79 | 27.39 / 27.35 | 15.59 / 15.56 | 51.83 / 51.58 |
| Icp, code 14, UP / DN at 0.39 V, after (µA) | 27.58 / 27.54 | 30.92 / 30.95 | 27.44 / 27.41 | 15.61 / 15.60 | 51.94 / 51.78 |
| worst deviation from mid-window, before / after (%) | −0.79 / −0.75 | −1.29 / −1.45 | −0.73 / −0.68 | −0.73 / −0.69 | −1.40 / −1.26 |
| worst UP/DN mismatch over the window, before / after (%) | +0.25 / +0.19 | +2.40 / −2.29 | +0.19 / +0.16 | +0.23 / +0.14 | +2.26 / +1.89 |
| worst dump − VCTRL, before / after (mV) | −2.1 / −2.1 | −8.4 / −8.4 | +1.2 / +1.2 | −2.5 / −2.5 | −4.3 / −4.4 |
| start-up from `en`, before / after (ns) | 64.1 / 64.1 | 77.4 / 77.4 | 47.3 / 47.3 | 78.6 / 78.6 | 47.4 / 47.3 |
| supply power, code 14, before / after (mW) | 0.162 / 0.173 | 0.171 / 0.183 | 0.169 / 0.181 | 0.101 / 0.107 | 0.291 / 0.313 |

Icp at code 14 rises by 0.1 to 0.5% (DN most, +0.52% at ss 125 °C), and the current a unit stays the same within 0.3% over the codes, so each code keeps its current within half a percent. At ss 125 °C the mismatch over the window moved by about −0.45% with `Npf` on the sink line, so its worst lies at code 31 and 0.46 V rather than at code 1 and 0.32 V, at about the same size. The off cells' leakage shows at code 1 and 0.32 V at 125 °C, where the mismatch fell from +2.40 to +1.84% at ss (no longer the worst there) and from +2.26 to +1.89% at ff. The supply rises by the replica's 16 µA at tt, which follows the pump current over temperature.

Standby, `make standby-cp` and `python3 -m benches.cp --standby --corner C --temp 125`, with VCTRL held at 0.39 V and code 14:

| figure | tt 25 °C | ss 125 °C | ff −40 °C | tt 125 °C | ff 125 °C |
|---|---|---|---|---|---|
| current into VCTRL from the pump, before (nA) | +4.77 | +258.7 | −0.20 | +319.8 | +388.8 |
| current into VCTRL from the pump, after (nA) | +4.70 | +258.2 | −0.28 | +319.0 | +387.6 |
| supply power, before / after (µW) | 7.06 / 7.06 | 7.18 / 7.19 | 7.40 / 7.40 | 7.72 / 7.73 | 8.31 / 8.33 |

The sinks at 84 nm leak a little more from the dump node, which the standby tie joins to VCTRL, so the current falls by 0.5 to 1.2 nA at 125 °C, where the pump's leakage dominates the held-node table, and grows by 0.08 nA downward at ff −40 °C, 0.2 mV over 100 µs on the filter's 45 pF. With the first two changes alone it was the same as before within 2 pA.

Reset pulses on the real filter at tt (`python3 -m benches.cp --pulse --corner tt`, code 14, 60 ps pulses every 4 ns):

| figure | before | after |
|---|---|---|
| net charge a cycle, locked (fC) | −0.022 | −0.027 |
| VCTRL ripple, locked (mV peak to peak) | 0.160 | 0.163 |
| dump − VCTRL, locked, mean and peak (mV) | −3.3, −13.5 | −3.3, −13.5 |
| net charge a cycle, 500 ps error (fC) | 13.370 | 13.372 |
| VCTRL ripple, 500 ps error (mV peak to peak) | 10.81 | 10.81 |
| supply power, locked (mW) | 0.143 | 0.154 |

The steering switches and their drive did not change, so the switch charge that the detector sees and the locked charge stay within 0.005 fC a cycle.

The trim loop, broken at the pair's replica gate by 1 H and driven there through 1 F (an AC run of the nominal pump deck at each corner's lock point, UP held, a scratch deck not kept), keeps its crossover and margin, because `Crep` doubled with the replica:

| corner | crossover, before / after | phase margin, before / after | gain at 1 MHz, before / after |
|---|---|---|---|
| tt 25 °C | 176 / 177 MHz | 93 / 92° | 21.7 / 22.0 dB |
| ss 125 °C | 114 / 116 MHz | 102 / 101° | 12.6 / 13.5 dB |
| ff −40 °C | 270 / 271 MHz | 91 / 90° | 24.7 / 25.1 dB |

## Run time

CPU minutes of the runs of this note, by hand, two ngspice runs side by side with one thread each:

| run | CPU minutes |
|---|---|
| seeded copies at one corner (`lock_copies` and `static_row`) | 0.99 to 1.60, 15.8 for the thirteen runs of the attempts |
| `make mismatch-pump-shares-ff` | 1.01 to 1.52, 4.6 for four runs |
| lock-point bench at 8 ps, three corners | 4.4 before, 4.6 after |
| `make bench-cp`, three corners | 8.5 before, 9.6 after |
| `make window-cp-cold` and the ff 125 °C window | 3.0 to 3.6 each |
| `make standby-cp` and the two 125 °C standby runs | 0.25 |
| `python3 -m benches.cp --pulse --corner tt` | 7.1 before, 7.0 after |
| every run of this note, the attempts and the intermediate circuits included | about 100 |

## Not run

The loop bench, the whole sign-off, the pulse runs at ss and ff, the gain and currents runs, the noise run and the spur bench were not run with the change. The settled offsets in the rows are the sign-off's of commit 89ee1df with the lock-point bench's move added, not a settled loop of the new pump. The trim loop was checked at the lock points alone, with no mismatch and UP held.
