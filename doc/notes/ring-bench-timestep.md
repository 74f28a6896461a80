# Ring bench: time step and run length

The ring bench first capped its largest time step at 4 ps, because runs at 5 to 7 ps stopped with a time step too small, naming the regulator's bias node `vbn`. Since the regulator feeds `vbn` to its tail through a 20 kΩ and 0.5 pF low-pass, that bench, still with its copy of the divider's clock gates, ran to its end at 10.7 ps (tt, band 7, 0.32 V). The bench's bias diode now also carries the pump's 2 kΩ bias line and its decoupling on `vbn`. With the divider on `clkdiv` the step is held at 5 ps by the divider's own edges (see the note on the divider as the buffer's load). Where a ring cycle is shorter than 250 ps, the step is 1/50 of the cycle of a clock 7% above the one the run expects (15% for the second band run at a level, 35% for the first).

Each run started from an operating point found by gmin stepping, about 600 Newton iterations, which cost as much as 150 time steps. The first run at each corner and temperature now writes its operating point with the ring kicked, and every later run starts from those voltages as `.nodeset` lines, which brings the operating point to about 7 iterations. That first run costs 490 to 1950 iterations, once for each end (tt, ss and ff at -40 °C and 125 °C), against about 600 saved in each of the 35 to 43 later runs of a point.

## What limits the step

The step is fixed in practice: with the default truncation-error tolerance ngspice never shortened a step below the cap in these runs (0.1 to 0.4% of the steps of three runs at tt -40 °C), so the cap is the step. A tighter tolerance (`trtol=0.1`) does shorten the steps, but the run then stopped during the divider's power-up at 0.12 ns (tt -40 °C, band 7, 0.32 V, cap 20 ps).

At a fixed 10 ps the same run stops at 0.675 ns, on the first full-supply edge of `clkdiv`, which lasts about 4 ps; `gear` integration, `xmu=0.3`, `itl4=60`, `gmin` up to 1e-7 and `rshunt=1e9` all stop at the same place. The step before it was accepted, and the state it left is sound: the same run with breakpoints forcing 1 ps steps from 0.675 to 0.704 ns runs on to 0.9 ns at 10 ps. The Newton iteration over a whole edge and the divider's clock gates behind it diverges, and the repeats at shorter steps never recover from the diverged iterate, down to steps of 1e-23 s; each such stop costs about 1500 iterations before ngspice gives up. The kit's models have no limiting of the Newton step, as built-in models do.

At 6 ps the five 0.32 V runs of bands 3 to 7 at ss -40 °C all ran to their end, with 16% fewer iterations than at 5 ps, while four of the same five at ff -40 °C stopped, where the edges are fastest. At 5 ps the runs at ff -40 °C still stop now and then (5 of 44 runs of the point, at 0.9 and 1.7 ns for band 5 at 0.39 and 0.32 V, well after the divider's supply is up); the same two runs reach their end at 4.9 and 4.6 ps, so the stop depends on where the steps fall on an edge rather than on the step's size alone. Such a run is repeated once at 4 ps, and since band 5 stopped at all three levels in two runs of the point, a band that has stopped once runs its other levels at that end at 4 ps from the start; the bench prints the runs made at 4 ps as `runs_at_retry_step`. The cause lies in the buffer's divider driver and the divider's input, which this bench does not change, so the cap stays at 5 ps. Powering the divider at the operating point, with the buffer's stages held at full-supply levels by `.ic` so that `clkdiv` is defined, did not converge (tt and ff at -40 °C, 6000 iterations, every node at NaN).

## Run length

A run measured ten cycles from 4 ns, and then three cycles of `clkout` from one cycle after its start. Three cycles of `clkout` read 0.1 to 0.25% fast, because the buffer's delay was still settling (see the note on clkout's period during the buffer's settling). A run now reads the ring's differential output, `outp - outn`, which crosses zero upward and downward once each a cycle, and measures two periods, from its first upward crossing that comes at least a cycle and 0.4 ns into the run to the third crossing after it, and from the second to the fourth: a cycle and a half. The two periods must agree within 0.5%. In the slow bands the ring's period holds within 0.05% from its second cycle (tt -40 °C, band 7, 0.32 V), but in the fast ones the rail is still settling from the kick: at tt -40 °C, band 0, 0.39 V, the period that starts 0.27 ns into the run is 0.25% long, and those that start after 0.5 ns agree within 0.05%. The run ends 40 ps after the fourth crossing of a clock 7% slower than the guess.

A better kick was tried: all eight ring nodes set by `.ic` to the phases of a running ring at full swing. The first crossing then came 0.36 of a cycle into the run, but the first period still differed by up to 0.67% from the settled one (tt and ss -40 °C, band 0, 0.46 V), and the second by up to 0.16%, so the measured crossings would start only an eighth of a cycle earlier; the bench keeps the kick of one node.

Its length comes from a guess of its frequency. Each band code adds the same bank capacitance, so the period is close to linear in the code (at ss -40 °C, 0.32 V, it steps by 0.223 to 0.246 ns from band to band), and two bands run at a level give the next one to 3% (within 1% from band 3 on, tt -40 °C); one band run at a level gives the next to 3%, and a first run at a level is scaled from another level of the same band, which misses by up to 18%. A run whose clock lies more than 7%, 15% or 35% from its guess, or whose two periods differ by more than 0.5%, is repeated once, sized from what it found, and fails if it misses again.

## Stops in the divider's power-up

With the divider's flip-flops resized (see the note on the divider's false feedback edges), the ff 125 °C point's run of band 1 at 0.46 V at −40 °C stopped at 0.121 ns, inside the divider's 0.2 ns power-up, at 5 ps and again at 4 ps, so the point failed (wire-load study at 1×, `python3 -m benches.ring --corner ff --temp 125`). The same deck ran through with the supply rising over 0.3 or 0.4 ns and stopped at the same 0.121 ns with 0.1 ns, and a 1 fF capacitor on each band line, the node that ngspice named, changed nothing. The power-up is the bench's own start, not a state the divider meets in use, so a run that stops inside it is now repeated once with the supply rising over 0.3 ns at the same step, still inside the 0.4 ns that the measured crossings wait for; a stop later in the run is repeated at 4 ps as before, and a second stop fails the point.
