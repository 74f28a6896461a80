# Ring runs stopped at vbn

Transient runs of the regulator with the ring stopped after a few nanoseconds with a time step too small at node vbn, while vbn itself stayed within a microvolt. The failure is set by the largest time step of the trap integration: runs with a step of 3.3 ps stopped at the same instant whatever capacitance vbn carried, and the same runs with a step of 2 ps, or with gear integration, reached their end. The ring runs of the regulator bench now limit the step to 2 ps. The pass gate that first carried vbn to the tail gate was replaced by a 20 kΩ and 0.5 pF low-pass with an NMOS that grounds the tail gate in standby, which also keeps VREG ripple off vbn.
