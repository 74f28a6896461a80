# Loop: behavioural deck stops with the transistor PFD

With the transistor PFD in the behavioural deck (ideal pump, follower and VCO), the run stopped 20 ns after the release, at 85.3 ns, with a time step too small at the PFD's internal node `up_top`. The stop fell on a feedback edge, which in this deck comes from a behavioural source (a tanh of the VCO phase) and meets reference and reset edges from ideal PWL sources. The cause was not traced. The whole loop on transistors, where the PFD is driven by the divider and by kit buffers, runs through the same PFD without this stop, so the behavioural stages after the PFD were not run and the swaps were judged on the transistor loop instead.
