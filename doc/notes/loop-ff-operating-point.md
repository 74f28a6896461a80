# Loop bench: no operating point at ff

At ff (0.735 V, −40 °C) the loop bench stopped in its first block measurement. The ring-gain deck of band 1, which held the divider in reset for the operating point, failed gmin stepping, source stepping and the transient operating point, and ngspice named the pump's bias node `ibias` when it gave up. The same deck converged at tt and ss. The divider alone has no operating point at ff either (see the divider's note), so holding its reset was not enough there.

The ring-gain decks are gone. The band walk and Kvco come from the ring bench's `curves()`, which finds its operating point with the divider unpowered, and the held-rail runs of the behavioural fit start from zero (`uic`) with the supplies ramped over 0.5 ns, the rail at its level and one ring stage kicked, as the whole-loop deck does. A held-rail run of band 2 at ff with the rail at 0.409 V reached its end this way and ran at 3.46 GHz. The pump's and the regulator's operating points and the regulator's ac run hold no divider and converge at ff.
