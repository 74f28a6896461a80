# Loop: no operating point for the whole loop

Every deck that held a running divider had no operating point. The whole-loop deck failed gmin stepping, source stepping and the transient operating point, and ngspice named node `ibias` when it gave up, which 2 fF of wire on the bias route (as in the pump bench) did not change. The ring-gain deck failed the same way after five minutes and converged in 27 s once the divider was held in reset, so the ring-gain and regulator decks now hold the divider for the operating point and release it 1 ns into the run. The whole-loop deck had no operating point after six minutes with the divider's reset taken from the release flip-flop, so it skips the operating point (`uic`). Its supplies ramp from zero over the first 0.5 ns, VCTRL, `vc1` and VREG start at the preset level, and the ring starts from mid-level with one stage kicked, as in the ring bench. The DAC's preset buffer then holds VCTRL and `vc1` for 60 ns before the release, so the start-up is over before the loop is closed. The settling and ten-cycle runs of the two-run form start the pump's own nodes from an operating point of the pump alone, which does converge (see the note on the loop's pump start).
