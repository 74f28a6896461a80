# Standby

Standby keeps every code, captures VCTRL by successive approximation and then takes the loop apart in an order that never lets a pump pulse start after the detector is in reset and never stops the ring before the divider is held. While locked, a standby request starts a SAR capture of VCTRL: two six-bit conversions, the second with the comparator's inputs swapped, whose sum in half LSBs gives the code (sum + 1) / 2 rounded down. In the reference cycles that follow the capture the detector goes into reset (`pfd_rst` high), then `div_rst` rises, then `reg_en` and `ring_en` fall. The pump stays enabled (`cp_en` high) with its detector's outputs low, so every source and sink runs into the dump node and its bias, trim loop and follower stay up, and the DAC stays enabled (`dac_en` high) with its string and taps up. The reference keeps running into the detector, which stays in reset, and the control logic keeps running on it. Disable stops every block, the pump and the DAC included, in the same order.

Whether the DAC's buffer holds VCTRL and `vc1` in standby (`preset` high) or is parked with both nodes floating (`preset` low) is set by the held-node bench: floating, they move by under 0.1 mV over 100 µs at ss and tt 125 °C, under the 10 mV that would call for the hold, and the hold costs 126 µW (`doc/design/wake.md`, the hold in standby). The design therefore keeps `preset` low in standby, and the committed sequence does. The bench replays `preset` as the sequence gives it, so a sequence that held it high would give the hold's power.

The ring has no enable pin, so `ring_en` drives nothing on the analog side. The ring stops when the regulator's `en` turns the pass device off and the rail discharges through it.

## Sequence

`make standby-sequence` (`python3 -m tests.logic.standby_sequence`) runs the RTL in Icarus inside the logic bench's cocotb harness, around `coctile/plant.py` with the model's tt parameters. Software writes the model's table under manual override and asks for N = 12, the loop locks, and the standby request is written between two slot captures, so that the standby capture is the only one in the record. The case checks the logic bench's order rules every cycle, and that the code in the table equals the code that the SAR's rule gives from the recorded decisions. It writes `tests/cases/standby_sequence.txt`, one line a reference cycle from four cycles before the request to four after the ring stops.

| column | contents |
|---|---|
| `cycle`, `time_ns` | reference cycle and its rising edge from the first line |
| `band`, `dac`, `icp` | codes as bits, most significant first; `dac` is the SAR's trial code while it converts |
| `dac_en` to `cmp_swap` | the logic's outputs as registered at that edge |
| `standby` | the CTRL request as the sequencer sees it |
| `cmp_out` | the comparator's output that the logic samples at the edge that ends the cycle |
| `vctrl_v` | the plant's VCTRL over the cycle |

The replay in ngspice keeps the transistor decks plain and the sequence readable, and it is exact as long as every transistor decision equals the recorded one, which the bench checks. Running the RTL inside ngspice through `d_cosim` would close the SAR's loop on the transistor comparator, at the cost of a mixed deck that a designer cannot read or run without Icarus, its port ordering and its bridge delays.

In the committed sequence the loop is locked at band 1, pump code 10 and VCTRL = 0.398808 V. The request reaches the sequencer at cycle 7, the conversions run from cycle 9 to cycle 32, both give code 35 (0.39778 V, 1.03 mV below VCTRL), the detector goes into reset at cycle 35, the divider is reset at cycle 36 and the regulator and ring go off at cycle 37; `cp_en` and `dac_en` stay high and `preset` low throughout.

## Entry on transistors

`benches/standby_entry.sp` holds the detector, pump, filter and regulator at the lock point, with the DAC and the comparator on VCTRL. The reference and the feedback come through the loop bench's drivers, the feedback at the locked offset that `benches.spur.locked_offset` finds for the sequence's pump code and level and stopped from the cycle in which `div_rst` rises. Every other output of the logic comes from a PWL source through a kit `INVx2_ASAP7_75t_R`, changing 30 ps after its reference edge. The ring is its rail current, 0.6 mA at the level rising as the cube of VREG. `ibias` enters through 10 MΩ and 100 fF, and `vref` through 100 Ω with 2 pF. The run starts from an operating point with the filter and rail at the sequence's level and goes from two cycles before the capture's first trial code to three after the regulator's turn-off: from the request's cycle 7 to cycle 39 of the committed sequence, 33 cycles. The largest step is 200 ps, which the stretches between the reference's edges take; at the edges the loop decks' charge tolerance of 1e-18 C holds the step down (`doc/notes/standby-run-time.md`).

The comparator's decision is read on `outp` and `outn` at the reference edge that ends each evaluation cycle. The order (`order_ok`, the row `standby_order`) is 1 when the detector's reset crosses half the supply before the divider's, the last UP or DN pulse starts before the detector's reset, `cp_en` never falls below half the supply, the regulator's enable falls after the divider's reset, and VREG then falls 10 mV below its value at the regulator's turn-off; a missing event fails it. VCTRL and `vc1` may move by a quarter LSB (0.56 mV) at the comparator's clock edges during the capture.

By hand, schematic (`python3 -m benches.standby --corner tt` at commit 49d31b2, with the regulator's 200 kΩ bias filter and the committed sequence of commit 9a16e55); times count from the first reference edge of the run (sequence cycle 7):

| figure | value at tt | check |
|---|---|---|
| decisions equal to the sequence's | 12 of 12 | `decisions_ok` = 1 |
| captured code from the transistor decisions | 35, as the sequence | `capture_ok` = 1 |
| locked offset of the feedback | +3.15 ps, feedback late | |
| detector reset, start of the last UP or DN pulse | 112.05 ns, 112.04 ns | the pulse starts before the reset |
| pump's enable | high throughout | |
| divider reset, regulator turn-off, rail 10 mV down | 116.05 ns, 120.05 ns, 122.04 ns | `order_ok` = 1 |
| VCTRL and `vc1` at the capture's clock edges, largest departure | +0.016 mV, +0.007 mV | within 0.56 mV, `capture_undisturbed_ok` = 1 |
| VCTRL and `vc1`, last cycle against the cycle before the request | +0.13 mV, +0.05 mV | not judged |
| `vbn`, locked and in the last cycle | 0.372 V, 0.357 V | |
| entry points, CPU seconds | 11,737, 156.0 | |

The capture leaves VCTRL undisturbed, and with the pump on the turn-off no longer kicks the filter: VCTRL ends 0.13 mV above its locked level, where the pump's turn-off used to push the follower's Miller charge into the dump node and raise it by 17 mV (`doc/notes/standby-pump-turn-off.md`). With the sequence of commit 1320d44, which raised `preset` with the detector's reset, the buffer took both nodes to code 35's level, −1.57 and −1.58 mV, with every check as here. `vbn` falls from 0.372 to 0.357 V at the regulator's turn-off, where the regulator's standby pull-down takes 2 µA of the pump's bias input through its 200 kΩ; with the earlier 20 kΩ it fell to 0.220 V (`doc/notes/wake-standby-bias.md`).

The entry's rows `standby_capture` and `standby_order` are held at every corner, since the wake at every point starts from the capture, while the power run is made at tt alone, where the power row is held. Each corner replays the same sequence, generated from the plant at tt: the comparator decides between VCTRL at the sequence's 0.3988 V and the DAC's taps, which hang from `vref` and do not move with the corner, so the RTL's decisions are the ones each corner must give. The entry with the new order was run at tt alone; ss and ff were not run.

## Power

`benches/standby_power.sp` holds every block on transistors in the sequence's last cycle, with the logic's levels of that cycle: the detector in reset with the reference running, the pump with `en` high and its code, the filter at the captured level, the regulator off with the ring and band code on its rail, the buffer with its real loads (the tile clock's `BUFx12f_ASAP7_75t_R` and 10 fF, the divider's clock input), the divider in reset at N = 12, the DAC with `en` high, its code and `preset` as the sequence gives it, the sensor on with the DAC's enable, and the comparator with its clock low and the logic's input on its output. Each block has a supply source of its own, and the bench's drivers and loads run from another. The figure is the supply power averaged over one reference cycle, the second from the standby operating point, with 10 ps largest step. The `ibias` input is counted as the supply's 10 µA at 0.70 V plus the source resistance's current, and the `vref` input at 0.5 V.

| share | buffer parked (µW) | buffer holding (µW) | pump and DAC off, before (µW) |
|---|---|---|---|
| cp | 140.17 | 140.14 | 0.014 |
| dac | 0.005 | 125.87 | 0.004 |
| buf | 53.88 | 53.88 | 53.88 |
| ibias input | 7.02 | 7.02 | 7.05 |
| cmp | 3.97 | 3.97 | 3.95 |
| vref input | 2.94 | 2.94 | 0.000 |
| tsense | 1.15 | 1.15 | not listed |
| reg, with the ring on its rail | 0.40 | 0.40 | 0.40 |
| pfd | 0.014 | 0.014 | 0.014 |
| div | 0.013 | 0.013 | 0.012 |
| total, `power_uw` | 209.56 | 335.39 | 65.31 |

Schematic at tt 25 °C. The parked column is the bench's own run above (`power_uw`, 852 points, 34.1 CPU seconds); the buffer-holding column is the bench at commit 4fe4410 on the sequence of commit 1320d44, which held `preset` high (25.1 CPU seconds); the last column is the sign-off of commit 18174c3, before the pump and DAC stayed on. The pump now takes 140 µW, its bias core, replica, trim loop and follower and the code's sources and sinks running into the dump node, with `vbn` at 0.357 V; with the regulator's earlier 20 kΩ filter `vbn` sat at 0.210 V and the pump took 134 µW (203.0 and 328.9 µW in all). The buffer holding the filter adds 126 µW, its standing current. The ring's buffer still takes 54 µW with its inputs at the stopped rail's level, and the comparator's 3.97 µW is its ungated preamplifier, which `dac_en` can no longer gate now that the DAC stays on in standby.

The figure does not contain the control logic, which is digital and not a transistor block here. The flow bench gives the routed logic 109.2 µW in standby at the typical Liberty in the sign-off of commit 9fdc26b (`doc/design/flow.md`), so the IP draws about 319 µW in standby with the buffer parked, as it is, and 445 µW with it holding, against the specification's 0.5 mW and the architecture's 0.3 mW.

## Running

`python3 -m benches.standby --corner tt` (`make standby-bench`) reads the sequence, runs the locked-offset deck, the entry and the power, and prints `name = number` lines, among them `power_uw`, `decisions_ok`, `capture_ok`, `order_ok`, `capture_undisturbed_ok` and `cpu_minutes`. A run that fails or a sequence that cannot be read exits non-zero, and a check that fails prints 0; a sequence whose last cycle is not the standby state (pump and DAC on, regulator off, detector and divider in reset, comparator idle) fails. By hand beside other runs on the machine the bench took 3.37 CPU minutes at tt (locked offset 8.8 s, entry 156.0 s, power 34.1 s). The measurements are tested in `tests/test_standby.py`.

The held-node leakage and the wake from settled standby are not part of this bench (`doc/design/wake.md`). The power is run at tt alone.
