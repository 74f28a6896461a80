# Logic layout flow

The control logic (`rtl/`, top `coctile_logic`, see `doc/design/logic.md`) goes through the stock OpenROAD-flow-scripts flow in `$FLOW_HOME` on the asap7 platform, with RVT cells, from the flow's own Makefile: synthesis by Yosys with its slang front end, floorplan, placement, clock tree, global and detailed routing and the final GDS. The project keeps only the flow's inputs: `flow/config.mk`, the constraints `flow/constraints.sdc` and the post-tree hook `flow/post_cts.tcl`. The flow runs in a work folder under `build/` and nothing of it is copied into the repository. `benches/flow.py` runs it, stops after synthesis where a clock's own register paths already miss their period, and otherwise times the routed design again, one corner at a time, with `flow/timing.tcl`, and gives its power in standby and in lock with `flow/power.tcl`.

## Flow settings

| setting | value | reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | slang | reads the SystemVerilog as written; no RTL change was needed |
| `VERILOG_DEFINES` | `-DOPENROAD_CLKGATE` | the platform's clock-gate wrapper `OPENROAD_CLKGATE` (its `CLKGATE_MAP_FILE`, which the flow hands to slang after the RTL) is the kit's `ICGx1_ASAP7_75t_R` only with this define, and a wire without it |
| `CORNER` | WC | synthesis maps against the slow Liberty |
| `CORNERS`, `SLOW_LIB_FILES`, `FAST_LIB_FILES` | slow fast, the kit's WC and BC NLDM lists | the stock flow otherwise repairs the fast corner alone |
| `HOLD_SLACK_MARGIN`, `SETUP_SLACK_MARGIN` | 20 ps | repair aims above zero, since the bench times one corner at a time on extracted parasitics |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `flow/post_cts.tcl` | after the tree the hook sets `::clock_tree_built`, reads the SDC again so that the port budgets count from the registers' mean clock arrival, estimates the parasitics again for the SDC's loads, repairs setup and hold and legalises |
| `ABC_CLOCK_PERIOD_IN_PS` | 1080 | the faster of the two clocks |
| `ABC_AREA` | 1 | ABC's area script maps to 3979 cells and 478.56 µm² against the speed script's 4087 and 498.93 |
| `SYNTH_OPERATIONS_ARGS` | `-latches error` | any value takes the place of the stock flow's Kogge-Stone carry map, so adders and comparators keep Yosys's own Brent-Kung tree: 3779 cells and 461.62 µm² with the area script; the value itself fails the synthesis on an inferred latch |
| `CORE_UTILIZATION`, `CORE_ASPECT_RATIO`, `CORE_MARGIN` | 50%, 1, 2 µm | a square die of 34.4 µm with a core of 907.9 µm²; the global router's demand is 31% on M2 and 25% on M3, with no overflow (attempt 3 of `doc/notes/flow-route-time.md`) |
| `PLACE_DENSITY` | 0.70 | the padded cells fill 69.5% of the core |
| `CELL_PAD_IN_SITES_GLOBAL_PLACEMENT`, `CELL_PAD_IN_SITES_DETAIL_PLACEMENT` | 1, 1 | with a site either side of every cell each router's pin access takes about half a CPU minute instead of 3.5 (`doc/notes/flow-route-time.md`) |
| `DONT_USE_CELLS` | the platform's list and `DFFHQx4*` | the flip-flops without a reset map to `DFFHQNx1`, as the plan has them, with an inverter where the logic needs the true output; the file repeats the platform's list, which the platform assigns after it |
| `NUM_CORES` | the bench's `--threads`, default 1 | the sign-off runs other points beside it |
| `SKIP_REPORT_METRICS` | 1 | the bench times and powers the routed design in its own sessions and reads none of the flow's metric reports |

The flow's default asap7 power grid, tracks, pin layers (M4, M5), routing layers (M2 to M7) and cells not to use are kept. The cells not to use hold `ICG*`, which keeps the tools from inserting a clock gate but does not remove an instantiated one: the list reaches Yosys only as exclusions of ABC and the flip-flop mapper, and OpenROAD as `set_dont_use`, which limits the cells that the resizer and the tree builder choose. A test design under `build/` with two gates through the wrapper kept both `ICGx1_ASAP7_75t_R` from synthesis to the routed `6_final.odb`, and the logic of commit 951fd8c keeps its gate through synthesis.

## Constraints

The SDC is in ps and fF, as the asap7 Liberty is.

| clock | port | period | source of the figure |
|---|---|---|---|
| `ref_clock` | `ref_clock` | 4000 ps | the 250 MHz reference |
| `divided_clock` | `divided_clock` | 1080 ps | the divided clock at its fastest, during band search: band 0 at DAC code 63 (0.46 V) at N = 6. The ring bench's highest frequency there is 5.542 GHz at ff −40 °C (`f_max_ghz`, `doc/design/ring.md` and the README), so 923.7 MHz or 1082.6 ps, held at 1080 ps. |

Every input is driven by a `BUFx2_ASAP7_75t_R` and every output carries 4 fF. The APB inputs, `cmp_out` and `reset_n` arrive 0 to 1600 ps after the reference, and every output is due 0 to 1600 ps before the next one, both counted from the mean clock arrival at the reference-domain registers (`at_mean_arrival` of `/opt/signoff/sdc.tcl`), so 40% of the period lies outside on either side. The clocks are propagated once the tree is built. A 5% derate, early 0.95 and late 1.05, on cells and nets is part of the SDC, so the flow repairs against the derated timing that the bench reads.

### The crossing

The two clocks are asynchronous. The Gray counter (`edge_counter`) runs on `divided_clock`, and `edge_sampler` takes its eight bits on the falling reference edge into `sampler.first`, then `sampler.second`. These eight paths are the only data that crosses, and the asynchronous reset of the counter is the only path the other way.

| paths | constraint | reason |
|---|---|---|
| `divided_clock` to `sampler.first*` | `set_max_delay 540 -ignore_clock_latency`, `set_false_path -hold` | half the fastest divided period from the counter's clock pin to the first stage: the bus's skew stays under one count, so the sampler sees at most one bit in flight, and the locked feedback edge, which sits on the rising reference edge, has settled long before the falling edge that samples it |
| `reset_n` to `divided_clock` registers | `set_max_delay 2600 -ignore_clock_latency`, `set_false_path -hold` | the counter's reset is released while `div_rst`, high from reset, holds the divider, so no divided edge meets the release; the bound is the 1600 ps outside budget and 1000 ps for the reset tree |

No clock group is declared. In OpenSTA a `set_clock_groups -asynchronous` between the two clocks removes the `set_max_delay` paths with the rest (checked on the synthesised netlist: with the group added, `report_checks` from `divided_clock` to `sampler.first*` finds no path), so the bus would keep no bound. The max delay with no hold check on each crossing leaves every path between the domains either bounded or, for hold, out of the timing, which is what the group would say.

## The bench

`python3 -m benches.flow` (`make flow-bench`) empties its work folder and runs the flow's `synth` target first. It reads the synthesised netlist's cells, flip-flops (the `DFF` and `SDF` cells; a clock gate is none) and area from the flow's `synth_stat.txt`, and times `1_synth.odb` in an `openroad` session (`flow/synthesis_timing.tcl`) at the slow Liberty, against the committed SDC with ideal clocks and the 5% derate. That session prints, for each clock, the worst setup endpoint of the paths from its own registers to its own registers' data pins. It leaves out the resets, whose recovery waits for the reset tree, and the ports, the crossings and the clock gates' enables, which the routed sessions time. Where a clock's slack is negative, the bench prints it as both `setup_slack_slow_ps` and `setup_slack_fast_ps`, prints a line that it stopped before placement, and exits with status 0 without placing or routing, so that such a design fails the setup rows within minutes instead of erroring or running the route. Otherwise the bench runs the flow's `finish` target, which goes on from the synthesis already done.

| figure | from |
|---|---|
| `cells`, `flip_flops`, `area_um2` | the synthesised netlist, on every run |
| `setup_slack_slow_ps`, `setup_slack_fast_ps` | the routed design's timing sessions, or the worst register-to-register slack after synthesis where the bench stops there |
| `hold_slack_slow_ps`, `hold_slack_fast_ps`, `route_violations` | the routed design |
| `standby_power_uw`, `clock_gates` | the standby power session, and the number of clock gates it disabled |
| `lock_power_uw` | the lock power session |
| `flow_cpu_minutes`, `flow_wall_minutes` | the flow's own runs, every thread's CPU counted |
| `cpu_minutes`, `wall_minutes` | the whole bench |

`--threads N` passes `NUM_CORES=N` to the flow (`FLOW_THREADS` for the make targets), and `--routed` times and powers the last run's routed design again without the flow. A missing report, section or count, a line that is neither a header nor an endpoint, a synthesis report whose cells do not add up to its totals, a flow that stops or a session that stops fails the bench with a non-zero exit. The parsing is tested in `tests/test_flow.py` on the texts in `tests/cases/flow_*`.

The logic of commit 951fd8c synthesises to 3954 cells, 484 flip-flops and 503.42 µm², with register-to-register setup slacks of 886.10 ps on `ref_clock` and 584.71 ps on `divided_clock` at the slow Liberty, so the bench goes on to the route; the logic before it, of commit 28cfa4c, gave 5247 cells, 631 flip-flops and 676.70 µm², with 975.70 and 584.71 ps.

## Timing of the routed design

`benches/flow.py` reads the routed `6_final.odb` in a fresh `openroad` session for each corner with that corner's Liberty alone (the kit's SS list, 0.63 V and 100 °C, or its FF list, 0.77 V and 0 °C, as their Liberty states), extracts the parasitics afresh with the platform's OpenRCX rules, reads the committed SDC with the tree built, reads the parasitics again after the SDC's loads, sets the 5% derate itself and prints the worst endpoint of every path group for setup (with recovery and the max delays) and for hold (with removal). Each figure is the worst of those groups. The kit has Liberty at these two points alone: they span ±10% of the supply where the project's corners span ±5%, at 100 and 0 °C where its corners reach 125 and −40 °C. The route's violation count is the detailed router's last count in `5_2_route.log`, from a run that ended with `Complete detail routing`.

## Results

Each figure below is from the routed layout of the stock flow, timed by OpenSTA on the kit's Liberty, that is from the flow and not from transistor simulation. They come from the logic of commit 951fd8c, the lean logic with its clock gate, through the flow's own command (`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk NUM_CORES=1 finish`) run by hand, and `python3 -m benches.flow --routed` on its result. The sign-off's own figures, on the logic as committed, are in the README.

| figure | slow | fast | limit |
|---|---|---|---|
| worst setup slack, 5% derate | 173.39 ps (`prdata[11]`, output budget) | 339.14 ps | ≥ 0 |
| worst hold slack, 5% derate | 42.78 ps | 20.54 ps | ≥ 0 |
| Gray bus against its 540 ps bound | 134.41 ps, slack 373.52 ps | | |
| `divided_clock` setup slack at 1080 ps | 556.98 ps | | |
| falling-edge sampler to the rising-edge registers, the half-cycle paths | slack 823.00 ps (`sampler.second[7]` to `sampler.delta[7]`) | | |
| detailed-route violations | 0 | | 0 |

| layout | value |
|---|---|
| cells after synthesis | 3954, 503.4 µm², of which 484 flip-flops (180 `DFFASRHQNx1` with a reset, 304 `DFFHQx4` without) and one `ICGx1` |
| cells placed and routed | 4464 standard cells, 530.6 µm² (43% of the core): 2652 logic, 513 inverters, 484 flip-flops, 194 tie cells, 326 tap cells, 208 repair buffers, 51 clock buffers, 35 clock inverters and the clock gate; 6213 fill cells besides |
| die, core | 1558 µm² (39.5 µm square), 1241 µm² |

The synthesis gives 3954 cells and 484 flip-flops against the plan's aim of about 2500 and 450. The flip-flops without a reset map to `DFFHQx4`, the kit's only flip-flop with a true output, with no tied pin, so the tie cells fell from 644 to 194. A synthesis kept in hierarchy (Yosys with the same front end and the kit's slow Liberty, by hand) counts 1335 cells in the sequencer, 912 in the register block with the table's 98 code bits and their two write paths, 609 in the arithmetic unit, 195 in the window counter, 183 in the SAR, 109 in the edge sampler and 47 in the Gray counter. A version of the arithmetic unit with a fixed multiplicand and a shifting remainder counted 590 cells against 609, so the unit's size is its muxes and comparisons rather than its registers, and it was not taken.

The clock gate's subtree is balanced with the free-running one by the tree builder: at the slow Liberty the SAR's `cmp_clk` flip-flop, behind the gate, sees a clock network delay of 265.09 ps, an ungated band flip-flop 265.41 ps, and the port budgets count from the mean of 265.95 ps, so the gated outputs meet the port budgets with the rest (`cmp_clk` setup slack 2197.40 ps, hold slack 159.87 ps; by hand in the flow bench's slow session on the same route).

The routed layout is drawn in `doc/plots/logic_layout.png` (`make flow-plot`, `flow/layout_plot.py` in the klayout module on the flow's GDS, the routing metals M2 to M7 alone), which is made from the flow's results of the run above and committed with its generator.

## Power

The bench reads the routed layout in two more sessions at the kit's typical Liberty, with the flow's own final constraints and the slow session's parasitics (`flow/power.tcl`, whose `POWER_MODE` is `standby` or `lock`).

| mode | clocks | activity | clock gates | figure |
|---|---|---|---|---|
| standby | the reference alone; the divided clock is deleted, since the divider is held in reset | zero on every register and input | the arc `CLK` to `GCLK` disabled on every `ICG*` cell | `standby_power_uw`, `clock_gates` |
| lock at N = 12 | both at 250 MHz (4000 ps): the divided clock is 3.0 GHz / 12 | OpenSTA's default | passing | `lock_power_uw` |

OpenSTA charges the flip-flops behind a gate full clock power even with its enable still, so the standby session disables each gate's clock arc, finds the gates by their cell, and states how many it disabled.

| figure | first logic, clock not gated | lean logic of commit 951fd8c |
|---|---|---|
| `standby_power_uw` | 280.82 µW | 110.24 µW, one clock gate |
| `lock_power_uw` | not run | 382.35 µW |

The lock figure takes OpenSTA's default switching activity on the registers, not a simulated workload. The standby bench's `power_uw` holds the analog blocks alone (65.3 µW at tt, schematic), so the IP's standby power is 175.5 µW at tt, inside the plan's 300 µW and the specification's 500 µW stretch row.

## Run time

The whole flow took 50.1 CPU minutes on one core (the flow's step logs, the run above) against the architecture's 20, and the timing and power sessions 0.8 CPU minutes.

| step | CPU minutes |
|---|---|
| synthesis | 0.7 |
| floorplan, power grid | 0.8 |
| placement | 2.2 |
| clock tree and repair | 1.0 |
| global route (with its pin access) | 5.0 |
| detailed route (pin access 4.1; iterations of 9.6, 12.8, 8.2 and 3.9) | 39.3 |
| fill, GDS and final report | 1.3 |

The router's violations went 956, 168, 121 and 0 over its four iterations. A quarter fewer cells than the first logic made its iterations hardly shorter; the attempts at the route time are in `doc/notes/flow-route-time.md`, and the flow now meets the architecture's 20 (below).

## Padding and the flip-flops without a reset

With the padding and `DFFHQNx1` of `flow/config.mk` as now, on the logic as signed off at commit 9fdc26b, the flow's own command on two threads, run by hand beside other runs, gave 4087 cells, 484 flip-flops (304 `DFFHQNx1`, 180 `DFFASRHQNx1`) and 498.93 µm² after synthesis, a clean route, setup slack 147.07 and 334.93 ps and hold slack 44.97 and 20.52 ps at the slow and fast Liberty, 113.91 µW in standby and 384.81 µW in lock (`python3 -m benches.flow --routed` on that run), in 27.0 CPU minutes: pin access 0.5 and 0.6, detailed-route iterations of 7.3, 7.9, 3.6 and 0.6, global route 1.3, the other steps 5.3. The runs that led to it are in `doc/notes/flow-route-time.md`.

## Fewer cells

With ABC's area script and Yosys's Brent-Kung carry tree, the logic of commit 20bb344 synthesises to 3779 cells, 484 flip-flops and 461.62 µm², against 4087, 484 and 498.93 µm² with the speed script and the Kogge-Stone map. On a core of 50% the bench on two threads by hand (`python3 -m benches.flow --threads 2`, attempt 3 of `doc/notes/flow-route-time.md`) gave the figures below. The runs shared the machine with a load of 10 to 11 on its 8 cores. The fewer cells and the smaller core do not show in the router's time there, and the flow stays over the architecture's 20 CPU minutes (`bench-budgets`).

| figure | value |
|---|---|
| `setup_slack_slow_ps`, `setup_slack_fast_ps` | 199.53, 346.26 ps |
| `hold_slack_slow_ps`, `hold_slack_fast_ps` | 45.93, 19.25 ps |
| `route_violations` | 0 |
| `standby_power_uw`, `clock_gates` | 108.64 µW, 1 |
| `lock_power_uw` | 363.18 µW |
| `flow_cpu_minutes`, `flow_wall_minutes` | 33.69, 22.55 on two threads |

Its detailed router took 25.8 CPU minutes: pin access 0.8, then 9.0, 10.0, 5.8 and 1.1 for four iterations (782, 84, 39 and 0 violations). The layout fault on this synthesis stopped after it with −494.51 ps in 0.70 CPU minutes (`make flow-fault FLOW_THREADS=2`).

## The global router's share of M2

`flow/fastroute.tcl` keeps the platform's layer adjustment of 0.25 and gives the global router's guides a fifth of M2's tracks (an adjustment of 0.8), so the longer hops go up to M4 and M2 is left to the pins; the detailed router's first pass then leaves 596 violations against 782 and its third pass takes about a minute against 3.4 (`doc/notes/flow-route-time.md`). The sign-off runs the flow on one thread. In the two-core sign-off of commit fc02766 (flow, OpenSTA on the routed layout):

| figure | value |
|---|---|
| `setup_slack_slow_ps`, `setup_slack_fast_ps` | 196.10, 346.59 ps |
| `hold_slack_slow_ps`, `hold_slack_fast_ps` | 46.70, 19.06 ps |
| `route_violations` | 0 |
| `standby_power_uw`, `clock_gates` | 108.21 µW, 1 |
| `lock_power_uw` | 361.80 µW |
| `flow_cpu_minutes`, `flow_wall_minutes`; the bench's `cpu_minutes` | 17.80, 19.67 on one thread; 18.29 |

The layout fault stopped after synthesis with −494.51 ps in 0.46 CPU minutes in the same sign-off.

## The drift registers

The logic of commit a60d1aa adds the drift registers (each entry's reference code, reference reading, slope and curvature, the reading and the unit's job, `doc/design/logic.md`), the temperature slot and the walk on the arithmetic unit. The bench by hand (`python3 -m benches.flow --threads 1`, flow and OpenSTA on the routed layout), on one core beside the logic bench on the other, gave:

| figure | value | before, sign-off of commit fc02766 |
|---|---|---|
| `cells`, `flip_flops`, `area_um2` | 5946, 758 (201 `DFFASRHQNx1`, 557 `DFFHQNx1`), 710.94 µm² | 3779, 484, 461.62 µm² |
| `setup_slack_slow_ps`, `setup_slack_fast_ps` | 230.46 (`prdata[10]`, output budget), 338.34 ps | 196.10, 346.59 ps |
| `hold_slack_slow_ps`, `hold_slack_fast_ps` | 37.51, 15.72 ps (`registers.enable`) | 46.70, 19.06 ps |
| `route_violations` | 0 | 0 |
| `standby_power_uw`, `clock_gates` | 116.85 µW, 1 | 108.21 µW, 1 |
| `lock_power_uw` | 819.82 µW (sequential 258, combinational 375, clock 187) | 361.80 µW |
| `flow_cpu_minutes`, `flow_wall_minutes`; the bench's `cpu_minutes` | 28.14, 28.15 on one thread; 28.75 | 17.80, 19.67; 18.29 |

The 274 flip-flops more are the 238 bits of the seven entries' references, slopes and curvatures, the reading and its last read, and the job's and the slot's control; the cells grew by 2167, most of them the write and read multiplexers of the entries' registers and the unit's wider operand choice. The placed design fills 53% of a core of 1413 µm². The detailed router took 22.4 of the 28.1 CPU minutes, with 900, 63, 29 and 0 violations over its four iterations, so the bench lies 8.75 CPU minutes over the architecture's 20 (the flow 8.14). The lock power takes OpenSTA's default switching activity on every register, where the entries' registers change only when a reference is set or the reading moves; the fast corner's hold slack lies under the 20 ps that the flow aimed at, as in the sign-off of commit 9fdc26b, since the flow repairs hold on estimates of the wire.

## Fault

`tests/faults/flow_divided_clock_units.patch` declares the divided clock with its period in ns, `-period 1.08`, as a designer used to another kit might, where the asap7 constraints are in ps. `make flow-fault` applies it to a copy under `build/` and runs the bench there, which stops after synthesis. On the logic of commit 951fd8c it printed `setup_slack_slow_ps` and `setup_slack_fast_ps` of −494.21 (the counter's `counter.binary[7]`, a path of `divided_clock`'s own registers, against a 1.08 ps period), so `logic_setup_slow` and `logic_setup_fast` fail. It took 0.91 CPU minutes and 0.96 minutes of wall time, 0.79 CPU minutes of them in the synthesis. Before the early stop, the whole bench on the fault's copy printed −494.73 and −238.68 from the routed design, with hold slacks of 48.50 and 20.13 ps and no route violation, after 57.80 CPU minutes.

## Sign-off

The bench runs in the sign-off as `python3 -m benches.flow --threads 2` (`no_corners`, with a time-out of 75 minutes), and the layout fault is the configuration's `flow-divided-clock-units`, aimed at `logic_setup_slow`. On two threads the flow's wall time stays under the loop points', while its CPU minutes count in full against the sign-off's total.

In the sign-off of commit 9fdc26b (`.ci/run` on a clean clone) the bench printed the figures below, on the logic as committed, which differs from the run above by the `locked` and STATUS decode of `doc/notes/logic-locked-after-hop.md`.

| figure | value |
|---|---|
| `cells`, `flip_flops`, `area_um2` | 3938, 484, 505.88 µm² |
| `setup_slack_slow_ps`, `setup_slack_fast_ps` | 202.68, 353.37 ps |
| `hold_slack_slow_ps`, `hold_slack_fast_ps` | 40.62, 16.49 ps |
| `route_violations` | 0 |
| `standby_power_uw`, `clock_gates` | 109.20 µW, 1 |
| `lock_power_uw` | 375.97 µW |
| `flow_cpu_minutes`, `flow_wall_minutes` | 34.96, 21.08 on two threads |

Its detailed router took 25.5 CPU minutes: pin access 3.1, then 8.5, 9.0, 3.9 and 0.4 for four iterations (1032, 123, 33 and 0 violations). The run above took 39.3 on one core for the same four iterations, so the route's time varies by a third from one netlist to the next. The fast corner's hold slack, 16.5 ps, lies under the 20 ps that the flow aimed at, because the flow repaired hold on placement and global-route estimates of the wire, where the bench times the extracted route. The layout fault stopped after synthesis with −494.20 ps in 0.63 CPU minutes.

With a site of padding either side of every cell and the flops without a reset on `DFFHQNx1`, the sign-off of commit 89ee1df printed the same figures as the run by hand of the section above: 4087 cells, 484 flip-flops and 498.93 µm², setup slack 147.07 and 334.93 ps, hold slack 44.97 and 20.52 ps, no route violation, 113.91 µW in standby with one clock gate and 384.81 µW in lock. Its router went through the same iterations (979, 109, 50 and 0 violations) in 11.2, 10.5, 4.2 and 0.7 CPU minutes against 7.3, 7.9, 3.6 and 0.6 by hand, because the sign-off ran more processes than the machine has cores beside it, so the flow took 36.39 CPU minutes and 26.97 minutes of wall time there against 27.0 CPU minutes by hand on one core or two threads; both lie over the architecture's 20, which the flow now meets (below). The layout fault stopped after synthesis with −494.20 ps in 0.62 CPU minutes.
