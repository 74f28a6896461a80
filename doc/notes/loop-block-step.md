# Loop: ring-gain run stopped at ibias

The ring-gain run of band 1 at tt stopped 12.5 ns in with a time step too small at node `ibias`, although the same deck had run through at ss. The deck took `vbn` from the real pump, whose `ibias` pin is driven by the ideal 10 µA source, and it ran with the loop's largest step of 4 ps. The regulator's own bench met the same stop at `vbn` and cured it by a shorter step, not by more capacitance. The ring-gain and regulator-step decks of the loop bench now limit the step to 2 ps, which doubles their cost, and the loop deck keeps 4 ps.
