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

The proposed change to `blocks/cp.sp`, not made yet: give the replica source and sink the matching of the units they stand for, for example a replica of 32 units' fins (`Nrs` 128 fins, `Nrn` 64 fins, and the replica switches scaled with them) at the same current density, which cuts their share by four in sigma; and, since `Xb3` carries the next share, run the sources and sinks at a longer length, which lowers their gm/ID and with it the current moved by each millivolt (the specification's sigma depends on the fin count alone). Each needs the pump bench's window and wake runs again, and the replica's own current rises by the same factor unless its density falls with it. The target is a pump mismatch sigma near 5%, which puts 3σ of the equation's static phase error near 10 ps.
