# Loop: the release came on a pump that was still starting

The settling and ten-cycle decks set VCTRL, `vc1`, VREG, `vbn` and the regulator's tail bias by initial condition and left every other node of the pump at 0 V, with the supplies ramped over 0.5 ns and the release on the reference edge at 9 ns. The pump's own start-up from `en` takes 47 to 79 ns (the pump bench's window, `doc/design/cp.md`), so the release saw neither a settled pump, as after a hop, nor a wake. The settling deck of the loop bench at tt (band 1, DAC code 36, pump code 9), cut to 14 ns and run by hand with that start and a behavioural oscillator of round figures, on which the pump does not depend before the release, had its dump node 9.1 mV above VCTRL at the release and still 7.2 mV above at 12 ns, so the first cycles dumped into a node that was still moving, and the replica trim compared against it.

Both runs now start the pump from its operating point at their own start level: the settling run at the preset code's tap, the ten cycles at the band walk's 3.0 GHz level. The bench writes it before the two runs, in its own run folder (`pump_start/`), from an `.op` of the pump alone (`benches/loop_pump_start.sp`) at the bench's pump code, with the detector's reset levels on the switches, VCTRL held at the level and the same `ibias` source as the loop decks. Every circuit node of the pump (60 with its five cells), `ibias` and `vbn` start there by initial condition, and the regulator's tail bias at `vbn` as before; the devices' internal nodes are left to the first time points. The supply ramp still pulls the dump node about 40 mV below VCTRL at 0.5 ns, through the output sink while the output PMOS has no supply, but the node is back within 4 mV by 1 ns and within 0.2 mV by 2 ns (the same deck by hand at tt, ss and ff).

Each run prints the dump node less VCTRL at the release (`settling_dump_offset_at_release_mv`, `cycles_dump_offset_at_release_mv`), and the larger of the two is `dump_offset_at_release_mv`, which the configuration's row `pump_start` holds to 5 mV. A miss fails that row and not the whole bench, so that the pump-steering fault, whose pump pumps VCTRL up while the detector is in reset and leaves the dump node about 15 mV behind it at the release, still reaches the lock time that fails `lock_typical`. From `signoff sim signoff/coctile.toml loop` at ss and ff, and at tt and ss −40 °C from the copies run by hand that `doc/design/settling.md` names, since the bench stops in its regulator fit there (schematic):

| point | settling run (mV) | ten cycles (mV) |
|---|---|---|
| tt 25 °C (by hand) | +0.399 | +0.337 |
| ss 125 °C | +0.032 | +0.057 |
| ff −40 °C | +0.429 | +0.406 |
| ss −40 °C (by hand) | +0.362 | +0.367 |

With the settled start the lock time rose by one reference cycle at tt and three at ss, and the static phase error by 0.1 and 1.2 ps (the design record of the two-run form).
