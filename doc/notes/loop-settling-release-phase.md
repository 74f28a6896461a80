# Settling: the behavioural divider misses the release phase

The behavioural divider places edge 0 half an output cycle after `rst` falls, the mean of its random phase, because no behavioural oscillator knows where the ring stands at the release. Against the transistor divider in the ten-cycle runs its first feedback edge is 129 ps early at tt. Given the transistor run's own edge 0 it is within 1.2 ps at tt, but at ss, where edge 0 came 0.03 of an output cycle after `rst` fell, it is 327.6 ps (one output cycle) early, because the TSPC cells took the next clock edge as edge 0. The 20 ps agreement of the first feedback edge therefore holds only when the phase of edge 0 is given and the release is clear of a clock edge. The settling run keeps the mean phase, and its first phase error carries up to half an output cycle of this uncertainty.
