# Divider: no operating point at ff, -40 °C

The divider bench failed at ff, 0.735 V, −40 °C before its first time step, with gmin and source stepping both failing ("Timestep too small; initial timepoint"). The same deck ran at tt and ss.

With clk low at time zero, several internal nodes of the TSPC cells (the clocked foot and tail nodes between two off devices) are held only by leakage, and at −40 °C that leakage is too small for a well-conditioned operating point. The circuit itself is not at fault, because every storage node is set by rst during the reset.

The bench now starts the transient from zero (`uic`) with rst high, and the divider settles for ten clk cycles before the first release. A shunt of 1 GΩ on every node (`rshunt`) also converged, but it adds a path that the circuit does not have.
