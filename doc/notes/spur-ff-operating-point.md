# Spur bench: no operating point at ff with the detector idle

At ff (0.735 V, −40 °C) the spur bench's offset run failed gmin stepping, source stepping and the transient operating point, and ngspice named the pump's bias node `ibias_early` when it gave up. The same deck converged at tt and ss. With the detector taken out and the pump's switches held off, the operating point converged at ff, so the detector was the cause: with both inputs low its edge cells hold their precharged nodes `a` and `b` only through keepers and leakage, which at −40 °C leaves the solution ill-conditioned.

Both spur decks now start the detector idle by initial condition, with `up_a`, `up_b`, `dn_a` and `dn_b` at the supply, which is the state that the first reference edge after a reset finds. With it the ff offset run converged in dynamic gmin stepping.
