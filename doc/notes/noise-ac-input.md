# `.noise` stopped on an input source without an AC value

The first ring noise deck held the rail with `Vrail vreg 0 {rail}` and named `vrail` as the input of `noise v(sense_p2) vrail ...`. ngspice stopped the analysis with "Noise input source vrail has no AC value" and "noise simulation(s) aborted", and the control section then found no noise plot.

The input source of a `.noise` analysis must carry an AC value even when only the output density is read, because ngspice also refers the noise to that input. Every noise deck now gives its input source `ac 1` (`Vrail` in `benches/noise_ring.sp`, `Vcontrol` in `benches/noise_reg.sp`, `Vhold` in `benches/noise_cp.sp`, `Vinp` in `benches/noise_buf.sp`). The AC value does not change the output density. `coctile.ngspice.run` fails a run whose log holds "simulation(s) aborted", so the same slip in a later deck stops its bench.
