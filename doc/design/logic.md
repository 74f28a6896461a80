# Control logic

The control logic is synthesisable SystemVerilog in `rtl/`, one module a file, with `coctile_logic` at the top. Every flop runs on the 250 MHz reference except the 8-bit Gray counter of the divided clock, which runs on the divider's output and is read in the reference domain through two flip-flops on the falling reference edge. The logic starts the bias and the regulator, calibrates every ratio with the loop open, keeps the per-ratio table, releases the loop on one reference edge after each preset, detects lock and loss of lock, watches VCTRL for drift, captures it by successive approximation and carries the drift to the other entries, and handles standby and wake. Software reaches it through an APB register block on the reference clock.

| module | function |
|---|---|
| `coctile_logic` | top: instances, the clock gate and the SAR's ownership of the DAC code while it converts |
| `sequencer` | start-up, calibration, requests, presets and releases, lock states, capture and the drift walk, standby, STATUS and `locked` |
| `apb_registers` | CTRL, STATUS, LOCKCFG and TABLE[6..12], sticky flags, and the sequencer's one indexed entry port into the table |
| `arithmetic` | the one sequential arithmetic unit: shift-add multiply and restoring division for the pump rule and the interpolation |
| `window_counter` | divided edges over one window of 32 or 256 reference cycles for band search and Kvco, and back-to-back windows of the LOCKCFG length for lock and loss of lock |
| `sar` | two 6-bit conversions, the second with the comparator's inputs swapped, and their sum in half LSBs |
| `edge_counter` | 8-bit Gray counter on the divided clock, asynchronous reset |
| `edge_sampler` | two flip-flops on the falling reference edge, Gray to binary, edges gained each reference cycle |
| `clock_gate` | the kit's integrated clock gate through the platform's wrapper in synthesis, a latch model in Icarus and Verilator |

The logic does one thing at a time, so its datapath is shared. The arithmetic unit holds a 24-bit accumulator, a 24-bit operand register, an 8-bit factor register that takes the quotient bits in turn, and a step counter, around one adder that adds in the multiply steps and subtracts in the divide steps. Each operation is eight multiply steps followed by six divide steps, 15 cycles from the start to `done`. The table sits behind one indexed entry port, through which the sequencer reads and writes one entry a cycle. One window counter serves band search, the Kvco counts and lock, which never run together, and one 9-bit timer serves the sequencer's waits, the watchdog after a release and the 64-cycle capture slot. Only the control state, the valid, stale and written bits of the table, the sticky flags, the registers that drive the analog side and the Gray crossing are reset. The table's codes, the counts, the operands and the SAR's data have no reset, so they map to the kit's flip-flop with no tied pin. A TABLE entry that nothing has written reads its codes as zero, so no unknown value reaches `prdata` or a decision.

In standby every flip-flop that the wake does not need runs behind the clock gate: the arithmetic unit, the window counter, the SAR, the edge sampler and the sequencer's calibration and drift data. The gate's enable is a register of the sequencer (`awake`), low from the second cycle of standby until the cycle after the wake request is registered, and the gate's latch passes only whole clock pulses. CTRL, STATUS, LOCKCFG, the table, the sequencer's state and timer and the gate's enable stay on the free-running clock, so a wake request or a TABLE write in standby is never lost.

## Ports

| port | direction | width | function |
|---|---|---|---|
| `ref_clock` | in | 1 | 250 MHz reference |
| `reset_n` | in | 1 | asynchronous reset, active low, released by the SoC on a reference edge |
| `divided_clock` | in | 1 | the divider's output `fb` |
| `psel`, `penable`, `pwrite`, `paddr`, `pwdata` | in | 1, 1, 1, 8, 32 | APB, sampled on `ref_clock` |
| `prdata`, `pready`, `pslverr` | out | 32, 1, 1 | APB read data; `pready` is always high and `pslverr` always low |
| `band` | out | 3 | ring band code, 0 the fastest |
| `dac` | out | 6 | DAC code; the SAR's trial code while it converts |
| `dac_en` | out | 1 | DAC string and preset buffer on |
| `preset` | out | 1 | buffer drives VCTRL and `vc1` from `tap` |
| `presetc1` | out | 1 | buffer samples `tap` on the rising edge, then drives `vc1` alone from the sample |
| `icp` | out | 5 | pump code |
| `cp_en` | out | 1 | pump and its bias on; low in standby and off |
| `pfd_rst`, `div_rst` | out | 1, 1 | PFD and divider reset |
| `ratio` | out | 4 | divide ratio N |
| `cmp_clk` | out | 1 | comparator clock, high for one reference cycle to evaluate |
| `cmp_swap` | out | 1 | comparator input swap |
| `cmp_out` | in | 1 | comparator `outp`, read at the rising edge that ends the evaluation cycle |
| `reg_en`, `ring_en` | out | 1, 1 | regulator and ring on |
| `locked` | out | 1 | the tile may use `clkout` |

Every output to the analog side is a register. The control bits follow the sequencer's state by one register stage, so codes change one cycle before the controls that use them.

## Registers

| address | register | bits | reset | access |
|---|---|---|---|---|
| 0x00 | CTRL | [0] enable, [1] standby request, [7:4] ratio, [8] start calibration, [9] manual override | enable 1, ratio 12 | read and write; [8] reads 0; every write is a request |
| 0x04 | STATUS | [3:0] state, [4] locked, [5] loss of lock, [6] drift, [7] calibration failed, [8] calibration needed, [15:9] valid of N = 6 to 12 | 0 | read only; writing one clears a sticky flag ([5] to [8]) |
| 0x08 | LOCKCFG | [7:0] window length in reference cycles, [11:8] windows to declare lock | 32, 4 | read and write; a length under 8 is taken as 8 and 0 windows as 1 |
| 0x10 + 4 (N − 6) | TABLE[N] | [0] valid, [1] stale, [6:4] band, [13:8] DAC code, [20:16] pump code | 0 | read and write by software, written by calibration and capture |

| state code | meaning |
|---|---|
| 0 | off (enable low) |
| 1 | start-up with no calibration owed |
| 2 | calibrating: from the cycle a calibration is owed (after reset unless manual override is set, or from a start-calibration write) until its last entry is written, including its presets and its own locks |
| 3 | request or preset, and a lock that a hop request has just left |
| 4 | released, waiting for lock |
| 5 | locked, exactly while `locked` is high |
| 6 | idle: loop held in reset after a refused request, a calibration failure or the watchdog |
| 7 | standby |

STATUS is decoded from the sequencer's registers in the same cycle, not one cycle behind them. A calibration reads 2 from the cycle its request is registered, so a poll for the state to leave 2 ends only once the table is written, and a hop request registered while locked reads 3 with `locked` low in the cycle after its write. A write to TABLE lands after the sequencer's own table update of the same cycle. Under manual override the calibration after reset is skipped and software writes the table; a start-calibration command runs calibration whatever the override.

## Sequences

### Start-up and calibration

With enable high the sequencer turns on `reg_en`, `ring_en`, `cp_en` and `dac_en` and waits 16 reference cycles with the PFD and divider in reset. It then calibrates every ratio in turn, after reset unless software has set manual override, and on every start-calibration command. `locked` stays low throughout.

The loop gain is read once. The buffer presets VCTRL and `vc1` to DAC code 4 for 15 cycles, `presetc1` rises while `preset` is still high, and `preset` then falls, so the buffer holds `vc1` and the string is free. The PFD leaves reset while the divider stays in reset, so UP stays on at pump code 12 and VCTRL settles at `vc1` plus Icp·R1. After 8 cycles the SAR converts VCTRL. Its sum less 8 is the rise in half LSBs. A sum of 124 or more (the top of the string) or of 8 or less fails calibration.

For each ratio from 6 to 12 the buffer presets code 32 (mid-window) for 15 cycles with both resets high, and the divider is then released while the PFD stays in reset and the buffer holds VCTRL. A binary search over the band bits tries band 4, then two and one codes either way. Each trial settles 4 cycles and counts divided edges over 32 reference cycles. A trial whose count reaches 32 runs at or above the target at mid-window and keeps its bit, so the search ends at the slowest band that still reaches the target there. That band and its slower neighbour are counted at codes 13 and 51 for 256 cycles each, after 15 cycles of preset at each code. A window of fewer than 8 counts is a stopped clock, which fails calibration at once, marks every entry invalid and leaves the loop held in reset.

For each of the two bands whose counts c13 and c51 bracket 256, the interpolated code is 13 + round((256 − c13) · 38 / (c51 − c13)). A band fits if that code lies in the aim window, codes 14 to 49, and the fitting band nearest code 32 is kept (the faster on a tie). A ratio with no fitting band is marked invalid and the next ratio is calibrated.

The interpolation runs on the arithmetic unit: the multiply steps form (256 − c13) · 38 + (c51 − c13) / 2, and the divide steps divide it by c51 − c13, whose quotient is at most 38. The pump code is the loop model's crossover rule, code = round(2π · 8.5 MHz · N / (Kvco · Icp·R1 per code)), held to 1 to 31. With Kvco from the two counts (a rise of Δc edges over 38 LSB in 256 cycles at N · 250 MHz) and Icp·R1 from the loop-gain reading (Δg half LSBs at pump code 12), the LSB and N cancel, and the logic computes code = round(K / (Δc · Δg)) with K = 2π · 8.5 MHz · 256 · 38 · 12 · 2 / 250 MHz = 49876.2. The unit multiplies Δc by Δg and divides 99752 by the product to six quotient bits q, a quotient of 64 or more reading 63, and the code is (q + 1) / 2 held to 1 to 31. That equals the rounding of 256 K = 12768314 divided by 256 Δc Δg, which the first logic computed, for every count of 0 to 2047 and every gain of 0 to 255 (checked exhaustively in Python against that form). The entry (valid, band, interpolated code, pump code) is written, the loop is preset to it and released, and after lock the SAR writes the captured code into the entry. The calibration's own captures are not carried to other entries, because there the difference is interpolation error. A calibration lock that the watchdog ends marks its entry stale.

After the last ratio the sequencer serves the ratio in CTRL.

### Requests, presets and releases

A request loads the entry of CTRL.ratio. A ratio outside 6 to 12 or an invalid entry sets calibration failed, and a stale entry sets calibration needed; from idle the loop stays held, and from a lock the loop stays locked at its ratio. Otherwise the band, DAC and pump codes and the ratio are set, `preset` is high for 15 cycles (60 ns) with `pfd_rst` and `div_rst` high, and both resets fall on one reference edge. A hop from a lock loads the new entry at once: the table already holds the drift of the last slot's capture, and a slot's capture under way is ended by the SAR's `stop`, so the preset starts 4 cycles after the register write. A hop whose request meets the end of a capture finds its entry still waiting for that capture's drift and waits one cycle while the walk takes that entry first, so the worst latency over every cycle of a slot is 5 cycles (`hop_in_every_slot_cycle`), which the model's hop takes (`coctile.loopmodel.REQUEST_CYCLES`). `locked` falls and STATUS reads 3 in the cycle after the hop's register write.

### Lock and loss of lock

From each release the detector counts divided edges in back-to-back windows of the LOCKCFG length (32 cycles). The locked feedback edge sits on the rising reference edge and the counter is sampled on the falling one, so a locked loop reads the window length exactly. Lock is declared after four exact windows in a row and `locked` rises one cycle later, so `locked` is low for at least 128 cycles (512 ns) after every release. Detection is masked until then, and a watchdog ends the mask: lock not declared within 500 cycles of a release sets loss of lock, marks the entry stale and leaves the loop held in reset. While locked, the first window that is not exact sets loss of lock, drops `locked` and restarts the wait for lock with the watchdog.

### Drift, capture and propagation

While locked the SAR captures VCTRL every 64 cycles and at standby entry. A hop request waits for no capture, since its drift is that of the last slot's, at most 91 cycles old, and temperature does not move in that time; a capture at the request cost 27 cycles (108 ns) of every hop and put the hop from a table of the other temperature end at ss 125 °C 4 ns over the specification's 600 ns (model bench at ss 125 °C, 604 ns). The captured code is (sum + 1) / 2 of the two conversions, rounded down. A captured code under 6 or over 58 sets the sticky drift flag, and the flag changes nothing else: no code that drives the loop changes and the loop stays closed. The capture replaces the entry's DAC code, and its difference from the stored code is added to the DAC code of every other valid entry. The other entries are walked one a cycle through the table's port, six cycles after a capture, and the entry of a hop or a wake request is taken first; the rest of the walk goes on through the preset, so no entry loses the drift. An entry whose corrected code leaves codes 6 to 58 is marked stale (its code is held to 0 to 63), and a request for it returns calibration needed instead of releasing the loop. The walk is an add, since every entry takes the same drift; per-entry shares would run on the arithmetic unit's multiply.

### Standby, wake and disable

Standby entry captures VCTRL if the loop is locked, then in consecutive cycles turns off the pump (`cp_en`) with `pfd_rst` high, raises `div_rst`, and turns off `ring_en`, `reg_en` and `dac_en`. Every code is kept. On wake the sequencer loads the entry of CTRL.ratio, which holds the captured code if the ratio is unchanged and the requested ratio's own entry if software wrote a new ratio during standby, and runs the start-up and the preset together for 32 cycles before the release, because the filter may have leaked to 0.63 V over a hot standby and the pump's bias settles only 74 to 98 ns after the enables at ss (`doc/design/wake.md`). Enable low stops the blocks in the order of standby entry and then holds everything off.

## Testbench

The cocotb bench (`tests/logic/cases.py`, `tests/logic/harness.py`) runs the RTL in Icarus and closes its loops around `coctile/plant.py` every reference cycle. After each rising reference edge it reads every output, asks the plant for the cycle and drives `divided_clock` with the plant's edges at their times (300 ps pulses) and `cmp_out` 500 ps after the edge. The plant wraps `coctile.loopmodel.Loop` for the filter, regulator, ring and released loop, and keeps the preset buffer, its hold capacitor, the DAC taps (`dac_zero + k · dac_lsb`), the comparator with its offset, the divider's count while it runs open loop, and the loop states (held, preset, counting, loop gain, released). Every cycle the bench fails on an unknown output, on `locked` high while the loop is held, during calibration or less than 128 cycles after a release, on the PFD and divider leaving reset on different edges, and on a standby or disable order other than pump and PFD, then divider, then ring.

Block parameters at tt, ss and ff come from the model's own cases, `tests/cases/model/tt.json`, `ss.json` and `ff.json`, which `make model-parameters` writes from block runs of the schematic at each corner's own temperature. The ring-table files in `tests/cases/logic/` (`python3 -m tests.logic.ring_table`, fitted to the ring bench's tt table and scaled to each corner's 3.0 GHz point) stood in before those cases existed, and the plant's tests still use the tt one. The case inputs are in `tests/cases/logic/cases.toml`.

| case | inputs | passes when |
|---|---|---|
| `calibration_tt`, `_ss`, `_ff` | each corner's parameters, from reset, with STATUS polled until it leaves 2, at tt with the read held on the bus in every cycle and at ss and ff by an APB read every 100 cycles | no entry but the one in hand changed while calibrating, every ratio valid with the band of `coctile.loopmodel.calibrate`, the pump code of the model's rule with the Kvco count as read or one either way, the DAC code within one, and lock at N = 12 within 0.1%; every poll reads 2 until all seven entries are written, and the first read that is not 2 shows every entry valid |
| `unreachable_ratio` | tt curves times 0.70 | N = 12 alone invalid, its request refused with calibration failed and the loop held; N = 11 then locks |
| `midway_target` | linear bands of 10 GHz/V, bands 1 and 2 overlapping by 15% of their span, 2.5 GHz midway between their centres | N = 10 alone invalid, as in the model, its request refused; N = 9 then locks |
| `dead_ring` | divided clock stopped from reset | calibration failed within 160 cycles, idle, no entry valid, loop held |
| `every_hop` | tt, table written by software under manual override | all 42 ordered hops in one walk, each locked at its band and within 0.1% |
| `drift_while_locked` | the band curves moved 55 mV up over 4000 cycles at N = 12 | drift set, the loop never opened, band, pump code and ratio unchanged, every other entry moved by the captured difference and stale exactly where it left codes 6 to 58 |
| `hop_after_drift` | band curves moved 20 mV up while locked at N = 12, then a hop to N = 8 | no entry stale, the hop presets N = 8 from its corrected code (39 against 30 calibrated), 0.8 mV from the moved lock level, and locks |
| `hop_in_capture` | a hop from N = 12 to N = 9 written five cycles into a slot's capture | the SAR stops, the preset starts within 4 cycles of the write with the target's entry on the DAC, the loop locks within 0.1%, and the next slot's capture runs to its end |
| `loss_of_lock` | divided clock forced to ±0.2, ±1 and ±3% after lock | `locked` falls and loss of lock is set within 16 windows |
| `feedback_edge_sweep` | feedback edge fixed at −100 to +100 ps from the reference edge | one count in every cycle, lock held |
| `watchdog` | dead pump, preset 14 codes low at N = 9 | loss of lock at the 500th cycle after the release, entry stale, loop held; a new request returns calibration needed |
| `ratio_written_in_standby` | standby at N = 12, then N = 8 written during standby | same ratio wakes from the captured code; the new ratio wakes with N = 8's band, code and pump code and locks |
| `registers` | words of `cases.toml` | every register written and read back, STATUS unchanged by a write but for a flag cleared by a one, unmapped reads zero |
| `fast_clock_at_random_phase` | 700 MHz divided clock, each edge moved by up to ±200 ps, seed 7 | the running count within one of the edges driven in every cycle |
| `status_poll_from_command` | a start-calibration write during a slot's capture while locked at N = 12, then STATUS polled with the read held on the bus in every cycle, and once more by an APB read every 100 cycles | every read is 2 until the calibration has written all seven entries, and the first read that is not 2 shows every entry valid |
| `status_after_hop_write` | a hop from N = 12 to N = 9 polled in every cycle, then back to N = 12 polled every 100 cycles | the first read after the write is not 5 with `locked` low on the bit and the pin, nothing reads locked before the new lock, and the poll ends locked at the new ratio within 0.1% |
| `hop_in_every_slot_cycle` | a hop between N = 12 and N = 11 registered at each of 64 consecutive cycles from the start of a slot's capture | the preset starts with the target's entry on the DAC within the model's `REQUEST_CYCLES` of the write, and every hop locks |
| `rule_matches_the_model` | `arithmetic` alone, 630 points of Δc 20 to 400 and Δg 10 to 110 | every code equal to `coctile.loopmodel.pump_code` |

The reset test (`tests/logic/reset_test.sv`, Icarus alone) holds the divided clock at zero, asserts reset, runs 1500 cycles and reads every register, and fails on any unknown output from the first cycle in reset on, or if the loop is not held at the end.

## Results

`python3 -m benches.logic` (`make logic-bench`) runs the Verilator lint (`--lint-only -Wall`), the reset test and both cocotb benches and prints `failures = N`, the number of lint warnings and failed tests, with one for a failed reset test. Every figure below comes from one run of that command, the logic bench's point of the sign-off of commit 9fdc26b, the RTL in Icarus with the plant around the loop model, with the model's parameters of tt, ss and ff, so they are model figures, not schematic ones.

| figure | value |
|---|---|
| failures | 0 (lint 0, reset test 0, cocotb 0 of 20 tests) |
| CPU time of the whole bench | 131.0 s on one core, beside the sign-off's other points |
| calibration from reset to lock at N = 12 | 10578 cycles at tt, 10514 at ss, 9454 at ff (42, 42 and 38 µs) |
| STATUS polled from reset | 2 in every cycle until cycle 10399 at tt, then 3 with all seven entries written; every 100 cycles at ss and ff the same |
| STATUS polled from a start-calibration write | 2 until the table is written, in every cycle and every 100 cycles |
| hop request to preset, a request in each of 64 cycles of a slot | 4 cycles, and 5 where the request meets the end of a capture |
| dead ring to calibration failed | 67 cycles after reset |
| longest hop from the loop's hold to `locked` | 178 cycles (712 ns), of which 15 preset and at least 128 lock windows; the hold starts 4 cycles after the write (`hop_after_drift`, `hop_in_capture`) |
| loss of lock after the offset starts | 269 cycles at ±0.2%, 77 at ±1%, 45 at ±3% (16 windows are 512) |
| watchdog | 499 cycles after the release |
| wake request to `locked` | 197 cycles, unchanged ratio and new ratio alike |
| drift case | captured code from 35 to 60 with VCTRL at 0.4538 V, drift set, loop closed throughout |

The calibration wrote the same bands as the model's `calibrate` at every ratio and corner.

| N | tt band, DAC, pump | ss band, DAC, pump | ff band, DAC, pump |
|---|---|---|---|
| 6 | 5, 29, 8 | 3, 28, 7 | 7, 19, 7 |
| 7 | 4, 31, 8 | 2, 24, 7 | 7, 28, 8 |
| 8 | 3, 30, 8 | 2, 39, 8 | 6, 32, 8 |
| 9 | 2, 26, 8 | 1, 27, 8 | 5, 33, 9 |
| 10 | 2, 35, 9 | 1, 39, 9 | 4, 33, 9 |
| 11 | 1, 27, 9 | 0, 21, 9 | 3, 32, 9 |
| 12 | 1, 35, 9 | 0, 32, 10 | 2, 29, 9 |

The calibration cases hold every DAC code within one of the model's `calibrate`. Against the first logic's run, four captured DAC codes moved by one (ss N = 8, ff N = 8, 11 and 12) and no band or pump code changed: the shared arithmetic unit takes fewer cycles than the first logic's dividers, so each calibration lock and its capture come earlier. The first logic wrote every pump code of the model's rule but two, each one below the model's: N = 12 at tt (9 against 10) and N = 11 at ff (10 against 11). The model takes each 256-cycle count as the floor of the edges in the window, while a window that opens at an arbitrary divided-clock phase reads the floor or one more. At N = 12, tt, the rule's exact value is 9.59 with the model's Kvco count of 100 and 9.50 with 101, and at N = 11, ff, 10.55 with 110 and 10.45 with 111, on either side of the rounding point. The case accepts the code of the count as the model reads it or one either way.

## Fault

`tests/faults/logic_lock_slack.patch` makes the window counter accept a lock window one count above or below its length, a slack a designer could add against the edge near the sampling instant. `make logic-fault` applies it to a copy under `build/` and runs the bench, which printed `failures = 1` on the lean logic (by hand, commit 951fd8c): no offset from ±0.2% to ±3% was reported as loss of lock.

## Not covered

The logic's flow and its timing, cells and power are recorded in `doc/design/flow.md`. The reset test starts reset with an edge (see the note on the reset edge). The model's hop counts the 5 cycles from the request to the preset that `hop_in_every_slot_cycle` reads at worst (`coctile.loopmodel.REQUEST_CYCLES`). LOCKCFG acts at once and is clamped only from below, lock comes from count windows rather than the phase window, and the drift walk gives every entry the same drift; these stand as `logic-phase-lock`, `logic-drift-registers` and `cell-lockdet` in `signoff/pending`.
