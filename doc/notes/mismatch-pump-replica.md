# Mismatch: the pump's replica sets a 20% UP/DN spread

In the fixed-seed mismatch run at tt (`python3 -m benches.mismatch`, schematic), the pump's UP/DN current mismatch at the 3.0 GHz lock point (pump code 9, VCTRL = 0.399 V) spread from −24.7% to +27.7% over six seeds, against −0.63% nominal. Through the lock equation the static phase error spread from −17.0 to +16.0 ps, 3σ about the mean 40.1 ps, against the specification's 20 ps and the architecture's 10 ps budget. The row `mismatch_static_phase_error` is missed.

`make mismatch-pump-shares` sets one pump device at a time to +1σ (15 mV / √nfin) and reads the pump run again. The shares add to 20.6% rms, which the seeds' spread confirms, and three devices carry 90% of the variance:

| device | fins | UP/DN mismatch at +1σ | share of the variance |
|---|---|---|---|
| `Nrn`, replica sink | 4 | +14.3% | 48.3% |
| `Nrs`, replica source | 8 | −10.6% | 26.7% |
| `Xb3.Nsnk`, sink of the 8-unit cell | 16 | −7.8% | 14.5% |
| `Xb3.Nsrc`, source of the 8-unit cell | 32 | +5.4% | 6.8% |

The replica loop trims every PMOS source to make the two-unit replica source equal the two-unit replica sink, so any mismatch between the replica's own devices moves every code's UP current against its DN current. The replica holds 12 fins in all, against 96 in the pump's code-9 units, and its devices run at 0.5 and 1 µA a fin in weak inversion, where a threshold offset of a few millivolts moves the current by 10% or more.

The change first proposed was to give the replica source and sink the matching of the units they stand for, for example a replica of 32 units' fins (`Nrs` 128 fins, `Nrn` 64 fins, and the replica switches scaled with them) at the same current density, which cuts their share by four in sigma; and, since `Xb3` carries the next share, run the sources and sinks at a longer length, which lowers their gm/ID and with it the current moved by each millivolt (the specification's sigma depends on the fin count alone). Each needs the pump bench's window and wake runs again, and the replica's own current rises by the same factor unless its density falls with it. The target is a pump mismatch sigma near 5%, which puts 3σ of the equation's static phase error near 10 ps.

The change made combines the replica with degeneration, because longer channels at the same headroom gained about half as much. The replica holds eight units' fins (`Nrs` 32, `Nrn` 16), and every source and sink sits on an ideal resistor that drops 50 mV (PMOS) or 100 mV (NMOS), which lowers the current's sensitivity to its threshold by 1 + gm·R, 2.1 and 3.4 times (`doc/notes/cp-unit-matching.md`). `make mismatch-pump-shares` then gives 5.33% in all (1.1 CPU minutes):

| device | fins | UP/DN mismatch at +1σ | share of the variance |
|---|---|---|---|
| `Nrs`, replica source | 32 | −2.63% | 24.4% |
| `Xb3.Nsrc`, source of the 8-unit cell | 32 | +2.49% | 21.9% |
| `Nrn`, replica sink | 16 | +2.42% | 20.6% |
| `Xb3.Nsnk`, sink of the 8-unit cell | 16 | −2.33% | 19.1% |
| `Xb0.Nsrc`, `Xb0.Nsnk` | 4, 2 | +0.89, −0.83% | 5.2% |
| `Nnd`, `Nrcs`, `Npf`, `Nrc`, `Nshare_sink_half` | | 0.48 to 0.77% each | 7.3% |

The seeds' UP/DN mismatch spread from −5.3 to +8.1%, and the row `mismatch_static_phase_error` read 8.99 ps at 3σ (mean −0.23 ps, sigma 2.92 ps), met (`python3 -m benches.mismatch --corner tt`, 2.85 CPU minutes).
