# Settling: the loop locks 6 to 8 ps early on the detector's output pairs

In the sign-off's settling runs the loop locked at −8.19 ps at tt and −8.41 ps at ss (feedback early, `doc/design/settling.md` before this change), where the lock equation of the mismatch record gives −0.15 ps. The equation takes the detector's pulse widths at mid-supply with each output loaded by two two-fin gates, and the pump's static currents. With the settling run's feedback edge made by the divider's own output stage the run still locks at −7.83 ps at tt, run to its fixed end, and −5.85 ps at ss (`signoff sim signoff/coctile.toml loop --corner C`, the code of commit 38a309c with its end planned to 0.5 ps of the model's tail, schematic), so the feedback path was not the cause.

The detector and the pump alone give the same point. `make lock-point` (`python3 -m benches.lock_point`, deck `benches/lock_point.sp`) runs the transistor detector and pump with VCTRL held at the lock level by a source, the reference through the loop bench's driver and the feedback edge from the divider's output stage at exactly the reference rate, at two fixed phase errors, and takes the error at which the pump's net charge a cycle is zero. At the sign-off's codes and levels it gives −7.79 ps at tt, −6.34 ps at ss 125 °C and −6.72 ps at ff −40 °C (schematic, about 110 CPU seconds a corner), within 0.5 ps of the settling runs at tt and ss; the ff settling run, at −4.97 ps, lies 1.8 ps from its lock point. The loop's offset is therefore the detector and pump's own, not a leak into the filter (the DAC and the comparator put at most 0.85 nA into it, `make dac-idle`) and not the behavioural oscillator.

Studies on the same deck, run by hand and not kept, traced it to the timing of the detector's true and complement outputs under the pump's load. Each output drives the steering switches of all five pump cells, 62 fins. At zero phase error at tt `upb` crosses mid-supply 3.7 ps before `up` rises, and `dnb` 3.6 ps before `dn` falls; the other two edges of the pairs lie within 0.3 ps. The outputs of one cycle replayed into the pump from sources gave the same net charge, +0.125 fC, as the detector itself (+0.135 fC at −0.09 ps), while waveforms with the pairs' same crossings and linear 16 ps edges gave +0.016 fC, and those two edges moved 3.7 and 3.6 ps later gave −0.139 fC. Each steering pair is thus worth about 2 ps of lock point for every picosecond of skew between its gates. Sharper edges raise that gain: with the crossings' own times kept and linear edges of 30, 16 and 8 ps the charge was +0.091, +0.174 and +0.402 fC, and the detector with three times its output drivers' fins, which also moved the crossings, locked at −16.5 ps. With the always-on pass gates of the true outputs at two fins, which speeds `up` and `dn` against their complements, it locked at +6.8 ps, with only their PMOS halves at two fins at +0.7 ps and with only their NMOS halves at +1.4 ps (tt). The pump with ideal drive, equal crossings and 16 ps edges locks at −0.7 ps.

The cause lies in the detector's output pairs, whose true and complement paths were balanced in the PFD bench against a load of 4 fins a line, where they crossed within 1.9 ps at tt. The fix belongs with the sizing of the detector's output drivers for the pump's real switch load: the pairs must cross together within about 0.5 ps at both edges under the 62-fin load at every corner, and `make lock-point` shows the result in about 6 CPU minutes for the three corners. The PFD was not changed: the skew follows the output drivers, so their sizing for the pump's load (the third review's case 21) sets it, and the pass gates are to be trimmed after that sizing, not before.
