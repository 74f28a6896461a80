# dac: transient stopped by a timestep too small

The first transient runs of the dac benches stopped within the first nanosecond, or at the first edge of `preset`, with "Timestep too small" at an internal node of the kit inverter that drives `d0` (the bit whose inverter drives the most tree gates). Nothing in the circuit was switching at that moment, and which runs failed changed with the code and the corner. Tightening the tolerances (`abstol=1e-13`, `vntol=1e-7`) with `xmu=0.45` and a 10 ps maximum step let the ss and ff runs complete, but runs at tt still failed. A 100 TΩ `rshunt` fixed one tt run and broke another, and a 100 Ω resistor after the kit inverter did not help. Lowering `gmin` from its default 1e-12 S to 1e-14 S made both failing tt runs pass. The dac and comparator benches set `method=trap xmu=0.45 abstol=1e-13 vntol=1e-7 gmin=1e-14` on every transient. Tightening further (`abstol=1e-14`, `reltol=1e-4`) was no fix, because the time step then fell to a few femtoseconds.
