# Ten cycles: the transistor run at ff stops after the release

Under `signoff sim signoff/coctile.toml loop --corner ff` the ten-cycle run stopped at 10.13 ns, 1.1 ns after its release at 9 ns, with a time step too small at `ibias` and the 4 ps largest step (2599 time points, 192 CPU seconds). The settling run of the same bench at ff reached its end. The stop comes at the first detector events after the release, as the settling run's stops over 4 ps did (see the design note on the settling run's step), and the named node is again the pump's bias input. The same deck ran through at tt and ss. The cause was not found, so ff has no count, sign, power or model figure of the ten cycles, and the bench fails at ff.

The ff deck of the sign-off was then run by hand to 14 ns with one change at a time (seven runs side by side, so the CPU times are only comparable with each other).

| change to the ff ten-cycle deck | result |
|---|---|
| as built, 4 ps largest step | stops at 10.13 ns, `ibias` |
| 3 ps largest step | reaches 14 ns |
| 2 ps largest step | reaches 14 ns |
| `reltol=1e-4` | reaches 14 ns |
| `chgtol=1e-18` | reaches 14 ns, at 2.3 times the CPU time of the 3 ps run |
| gear integration | stops at 10.13 ns |
| `xmu=0.4` | stops at 10.75 ns, `xclock.mid` |
| `rshunt=1e10` | stops at 10.13 ns |
| a one-fin PMOS from every band-bank node of the ring to `vreg`, gated by its band bit | stops at 10.83 ns |

At the stop nothing in the loop is special: the ring runs at 3.0 GHz, `rst` has been low for 1.1 ns, and the nodes that move in the last steps are the buffer's, on an ordinary ring edge. Two kinds of node leave the rails in every cycle: the bank nodes of the bands that are off float down to −0.13 V through their coupling capacitors, and the dynamic nodes of the divider's count cells rise to 0.81 V, 74 mV over the supply. Holding the bank nodes at `vreg` moved the stop by 0.7 ns and no more, so it was not kept. A smaller step or a tighter tolerance lets the run through, but that is a smaller step alone, not a cause, so the bench keeps 4 ps and ff keeps no ten-cycle figures.

After the ring bench's frequencies were read from the ring's own crossings (0.02 to 0.25% lower), the band walk's level at ff moved slightly, and in the sign-off the same run stopped at 10.45 ns, naming `xclock.mid`, with 319 CPU seconds spent. The stop moves with any change of the time points and has not gone away.

The ff ten-cycle run now has a 3 ps largest step, and it is the only run of the bench that has it (`CYCLES_STEP` in `benches/settling.py`); the settling run and the ten cycles at tt and ss keep 4 ps. The stop is a Newton failure that moves with any change of the time points and has no circuit node as its cause: it named `ibias` and `xclock.mid` in turn, moved with a holding device on the ring's bank nodes, and stayed with 100 fF or 10 MΩ on `ibias`, so a recorded solver setting on the runs that need it is its cure. Of the settings that let the 14 ns hand runs through, the 3 ps step is the smallest change that also took the whole 54 ns deck to its end (8.1 CPU minutes by hand); `reltol=1e-4` stopped on the whole deck, and `chgtol=1e-18` cost 2.3 times as much. With the pump started from its operating point and `ibias` fed through 10 MΩ and 100 fF, the run reached its end under `signoff sim signoff/coctile.toml loop --corner ff` in 555 CPU seconds of analysis (9.3 minutes, 18,198 time points, beside the settling run). The ten cycles at ss under the same command took 427 seconds for 13,710 points at 4 ps, the same 31 ms a point, so the 3 ps step costs the ff point a third more points, about 2.3 CPU minutes. The ff point gave `lock_time_ns` = 144.51, `static_phase_error_ps` = 7.915 (feedback early), `count_ok` = 1, `correction_sign_ok` = 1 and `model_error_pct` = 12.88 (schematic).

The ten-cycle deck of the sign-off of commit 792cb60 at ff (its own header and netlist, the analog top), run by hand with its step set back to 4 ps and ngspice's debug output on (`set ngdebug`), stopped at 9.738 ns, 0.74 ns after the release, after 2501 points and 85.1 CPU seconds, and every Newton iteration after its last accepted point printed `non-convergence, node ibias is nan`. It is the same failure as the settling run's at ff (see the design note on that stop): the solution turns NaN at every node at any step, and the node in the message is only the first in the matrix, which is why these stops named `ibias` and `xclock.mid` in turn. The 3 ps step stays the cure.
