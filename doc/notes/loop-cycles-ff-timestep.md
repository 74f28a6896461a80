# Ten cycles: the transistor run at ff stops after the release

Under `signoff sim signoff/coctile.toml loop --corner ff` the ten-cycle run stopped at 10.13 ns, 1.1 ns after its release at 9 ns, with a time step too small at `ibias` and the 4 ps largest step (2599 time points, 192 CPU seconds). The settling run of the same bench at ff reached its end. The stop comes at the first detector events after the release, as the settling run's stops over 4 ps did (see the design note on the settling run's step), and the named node is again the pump's bias input. The same deck ran through at tt and ss. The cause was not found, so ff has no count, sign, power or model figure of the ten cycles, and the bench fails at ff.
