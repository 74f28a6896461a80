# Standby runs: operating point without the initial conditions

The first entry run started with VCTRL and `vc1` at 0.267 V instead of the sequence's 0.3988 V, so every decision of the capture was taken on the wrong level. The operating point had failed through gmin and source stepping, and ngspice had fallen back to a transient operating point, which drops the `.ic` lines, with no error in the log. With the DAC's `en` high and `preset` and `presetc1` low, the idle preset buffer's output `out` and its sense node have no dc path. Without the DAC the same deck found its operating point at once.

Both decks now give the idle buffer's `out` and `sense` the filter's level by `.ic`, and the entry deck starts the comparator's latch at the sequence's first output. The bench fails a run whose VCTRL or `vc1` starts more than 0.1 mV from the level, because a fallback operating point is not reported otherwise. The standby power run had stopped in its transient operating point for the same reason, and runs with the same lines.
