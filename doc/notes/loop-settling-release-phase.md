# Settling: the behavioural divider missed the release phase

The settling run's behavioural divider first placed edge 0 half an output cycle after `rst` falls, the mean of the ring's random phase, and its first feedback edge N output cycles after edge 0 plus the divider's delay. That was the rule of the divider before its release was retimed. The retimed divider takes its release on the second falling clock edge after `rst` falls and counts from the rising edge of the clock cycle, falling edge to falling edge, that holds the release (`doc/design/div.md`), so its first feedback edge lies within half an output cycle of N cycles after the release itself, plus the delay. Over a uniform ring phase its mean is the release plus N cycles and the delay, half a cycle earlier than the rule. Against the ten-cycle runs of the sign-off before the divider's flip-flops were resized the rule was 303 ps late at tt and 119 ps at ss at the mean phase.

The behavioural divider now places its first edge N output cycles and the divider's delay after `rst` falls. Its phase counts the prescaled clock, and the divider's own output flip-flop and `fb` driver (`div_output` in `blocks/div.sp`) make the edge that the detector sees, so the clock-to-prescaled delay from the held-rail runs is the only part of the delay that the phase carries. The ten-cycle run prints the rule's place against its own first edge (`fit_first_fb_gap_cycles`), which the ring's phase at the release sets within half a cycle either way.
