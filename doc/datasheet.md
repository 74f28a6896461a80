# Coctile datasheet

Coctile is a clock PLL for one tile of a many-core accelerator. It multiplies a 250 MHz reference by N = 6 to 12, so the tile clock `clkout` runs at 1.5 to 3.0 GHz in 250 MHz steps, and it hops between these ratios as the tile scales its voltage and frequency. The loop is an integer-N, supply-regulated ring PLL on the ASAP7 predictive FinFET models at 0.70 V ±5% from −40 to 125 °C. It is a pre-layout design. Every analog block is a hand-written SPICE subcircuit simulated in ngspice, and every figure below comes either from that simulation (schematic) or from the phase-domain model fed by block runs of the schematic (model), as its row says.

A tri-state detector drives a current-steering pump into a series R-C filter with a shunt ripple capacitor. A five-transistor amplifier and a PMOS pass device copy the filter voltage VCTRL onto the ring rail VREG, which a 150 pF capacitor holds. The four-stage pseudo-differential ring has an eight-band capacitor bank, the buffer brings its swing to the full supply for the tile and the divider, and a TSPC divider closes the loop. A resistor-string DAC hung from the reference input `vref` presets the filter through its own buffer, and a StrongARM comparator compares VCTRL with the DAC's tap, so the logic can capture VCTRL by successive approximation. The pump's bias current rises with temperature as the ring's gain falls, so one pump code keeps the loop gain across the temperature range.

The control logic runs on the reference. After reset it calibrates the band, DAC code and pump code of every ratio with the loop open, by counting divided edges and by reading the loop gain through the SAR, and keeps them in a per-ratio table. A ratio change presets the filter from the table for 60 ns and releases the detector and divider on one reference edge. While locked the logic alternates two 64-cycle slots, a capture of VCTRL that flags drift toward the edge of the DAC window and a read of the temperature sensor, and every move of the temperature reading corrects each entry's DAC code afresh from the code and reading it was calibrated or written with. Standby keeps every code, stops the regulator and the ring and holds the detector and divider in reset while the pump and the DAC stay on, and wake presets from the entry's corrected code for 16 reference cycles. The `locked` output tells the tile when `clkout` may be used. Software reaches the logic through an APB register block.

```
                      ibias
                        │
 ref ──►┌─────┐ up/dn ┌─▼──┐        ┌─────┐ VREG ┌──────┐        ┌─────┐
        │ pfd ├──────►│ cp ├─VCTRL─►│ reg ├─────►│ ring ├───────►│ buf ├──► clkout (1.5 to 3.0 GHz)
 fb ───►└──▲──┘       └──▲─┘   │    └─────┘  │   └──▲───┘        └──┬──┘
  ▲        │ rst      icp[4:0] │            Cdec  band[2:0]         │ clkdiv
  │        │                   │ lf: R1, vc1, C1, C2                │
  │        │         ┌─────────┴────────┐  tap  ┌─────┐             │
  │        │ vref ──►│ dac: string and  ├──────►│ cmp │             │
  │        │         │ preset buffer    │       └──┬──┘             │
  │        │         └─────────▲────────┘          │ decision       │
  │   ┌────┴───────────────────┴───────────────────▼──┐             │
  │   │ logic: sequencer, calibration, lock and       │◄── APB      │
  │   │ drift detection, SAR, per-ratio table         ├──► locked   │
  │   └────┬──────────────────────────────────────────┘◄── reset_n  │
  │        │ ratio[3:0], rst                                        │
  └────────┴──────────────────── div (TSPC 2/3 and counter) ◄───────┘
```

The block records under `doc/design/` hold each block's circuit, sizing and results, and `doc/design/logic.md` the logic.

## Pins

The analog top `coctile` (`blocks/coctile.sp`) joins the ten blocks, the temperature sensor `tsense` among them, and its pins are the IP's analog pins and the ports that the logic drives and reads. The loop bench's ten cycles and the whole loop on transistors (`make model-transistors`) run it; the standby and wake decks still wire the blocks themselves, since they run the ring as its rail current or leave blocks out (`cell-top` in `signoff/pending`). The pins below are those of the analog top and of the logic's top `coctile_logic` (`rtl/`) that face the tile, with the block that drives or takes each one.

| pin | direction | level | load or drive | function | inside the IP |
|---|---|---|---|---|---|
| `ref` | in | full-supply clock, 250 MHz, rising from 10 to 90% in at most 10 ps at the pin (see Operating conditions) | the detector's `ref` input and the logic's clock, with no input capacitance extracted yet | reference, whose rising edge the detector compares, and clock of the logic, which samples the divided-clock counter on the falling edge | `pfd` `ref`, `coctile_logic` `ref_clock` |
| `vref` | in | 0.500 V, within ±1.2% (see Operating conditions) | the DAC string, 5.55 µA at tt, 4.62 µA at ss and 6.94 µA at ff while the DAC is enabled, the same in standby, since the DAC stays on (`make dac-supply`, schematic) | reference of every DAC code | `dac` `vref` |
| `ibias` | in | 10 µA pushed into the pin | the current flows through a 2 kΩ line into the pump's bias diode `vbn` (0.37 V at tt from the gm/ID table, `doc/design/cp.md`), and the pin sits about 20 mV above it. The pump stays on in standby, so the current keeps flowing into `vbn`, of which the regulator's standby pull-down takes 2 µA through its 200 kΩ bias filter (`doc/design/reg.md`) | bias of the pump, the regulator and the pump's dump follower | `cp` `ibias`, whose `vbn` biases `reg` |
| `clkout` | out | full-supply clock, N × 250 MHz | driven by the buffer's tile driver (LVT, 14 and 12 fins), sized for a kit `BUFx12f_ASAP7_75t_R` input and 10 fF of wire, with a duty cycle of 47.4 to 48.6% against the architecture's 45 to 55% (`make ring-bench`, schematic) | tile clock, to be used only while `locked` is high | `buf` `clkout` |
| `locked` | out | full-supply logic, decoded from registers on the rising `ref` edge | standard cells of the logic | high while the tile may use `clkout`, low from every release until lock is declared, through every calibration and in standby | `coctile_logic` `locked` |
| `reset_n` | in | full-supply logic, active low | the logic's asynchronous resets | resets the logic and the registers, asserted asynchronously and released on a reference edge | `coctile_logic` `reset_n` |
| `psel`, `penable`, `pwrite` | in | APB, full-supply logic | logic inputs, sampled on the rising `ref` edge | APB control | `coctile_logic` |
| `paddr[7:0]`, `pwdata[31:0]` | in | APB | logic inputs, sampled on the rising `ref` edge | address and write data | `coctile_logic` |
| `prdata[31:0]` | out | APB | logic outputs, driven while `psel` is high and `pwrite` low | read data | `coctile_logic` |
| `pready`, `pslverr` | out | APB | tied high and low | no wait states and no error response | `coctile_logic` |
| `vdd` | supply | 0.70 V ±5% | 1.58 mW at 3.0 GHz in lock at tt (0.743 mW of analog blocks with the 10 µA bias, schematic, and 0.841 mW of routed logic, flow) and 321.9 µW in standby (209.6 and 112.3 µW), see Results | supply of every block and of the logic | every block, `coctile_logic` |
| `vss` | supply | ground | | ground of every block | every block |

Inside the IP the logic drives the analog top's control ports and reads the divider and the comparator; the top passes each to a block pin.

| logic port | analog top port | block pin |
|---|---|---|
| `band[2:0]` | `band0` to `band2` | `ring` `band0` to `band2` |
| `dac[5:0]`, `dac_en`, `preset`, `presetc1` | `d0` to `d5`, `dac_en`, `preset`, `presetc1` | `dac` `d0` to `d5`, `en`, `preset`, `presetc1` |
| `icp[4:0]`, `cp_en` | `icp0` to `icp4`, `cp_en` | `cp` `icp0` to `icp4`, `en` |
| `reg_en` | `reg_en` | `reg` `en` |
| `pfd_rst` | `pfd_rst` | `pfd` `rst` |
| `div_rst`, `ratio[3:0]` | `div_rst`, `r0` to `r3` | `div` `rst`, `r0` to `r3` |
| `cmp_clk`, `cmp_swap` | `cmp_clk`, `cmp_swap` | `cmp` `clk`, `swap` (the comparator's `inp` is VCTRL and its `inn` the DAC's `tap`) |
| `cmp_out` | `cmp_out` | `cmp` `outp` |
| `divided_clock` | `divided_clock` | `div` `fb`, which also drives `pfd` `fb` |
| `ring_en` | none | no block pin, because the ring has no enable and stops when `reg_en` turns the pass device off |

### Pin timing

The logic's pins are timed against the rising edge of `ref` at the mean clock arrival of the logic's reference-domain registers, with a 5% derate, as the flow's constraints state them (`flow/constraints.sdc`, `doc/design/flow.md`). The routed logic meets them at the kit's slow and fast Liberty with the slacks of the Results (flow bench in the sign-off, flow). They are the conditions of that timing, not a transistor simulation of the pins.

| pin | direction | timing against the rising edge of `ref` | driver or load assumed |
|---|---|---|---|
| `psel`, `penable`, `pwrite`, `paddr`, `pwdata`, `reset_n` release, `cmp_out` | in | settled 1600 ps after the edge at the latest and held to 0 ps after it, so 40% of the period lies outside | a kit `BUFx2_ASAP7_75t_R` |
| `prdata`, `pready`, `pslverr`, `locked` and the logic's control outputs to the blocks | out | valid at the latest 2400 ps after the edge, that is 1600 ps before the next one, and changing only after the edge | 4 fF |
| `divided_clock` | in | a clock of its own, asynchronous to `ref`, at most 926 MHz (1080 ps), the divided clock at its fastest during band search | the divider's `fb` driver |
| `ref` | in | 250 MHz, duty cycle 30 to 70% | |

The duty-cycle requirement follows from the logic's use of the falling edge. The Gray count of the divided clock is sampled on the falling edge, half a period from the locked feedback edge, and its bits settle within the constraints' 540 ps of the divided edge, so the high phase must exceed that bound with margin. The sampled count reaches the rising-edge registers in the other half, where the worst of those paths has 823 ps of slack at the slow Liberty with the timed 50% (`sampler.second[7]` to `sampler.delta[7]`, routed logic of commit 951fd8c timed by hand in the flow bench's slow session), so the low phase may shrink to 1177 ps. A duty cycle of 30 to 70% keeps at least 1200 ps in either phase. No other path of the logic runs between the two edges.

## Operating conditions

| condition | value |
|---|---|
| supply `vdd` | 0.70 V ±5% (0.665 to 0.735 V) |
| temperature | −40 to 125 °C |
| sign-off corners | tt at 0.70 V and 25 °C, ss at 0.665 V and 125 °C, ff at 0.735 V and −40 °C, with resistors and capacitors at 1.0, 1.2 and 0.8 of nominal and 0.15 fF of wire on every local net, every corner also at −40 and 125 °C for the rows held at both temperature ends |
| reference `ref` | 250 MHz, which the logic's pump rule takes as a constant (no other frequency was run) |
| edge of `ref` at the pin | a rise from 10 to 90% in at most 10 ps, the edge of the loop benches' two-inverter driver (`benches/loop_drivers.sp`, whose output stage is sized for about 10 ps into the detector with its wire), with which the static phase error row holds |
| reference phase noise assumed by the jitter figure | −140 dBc/Hz at 10 kHz, falling 10 dB a decade onto a floor of −155 dBc/Hz (−153.8 dBc/Hz at 1 MHz) |
| `vref` | 0.500 V within ±1.2% at the pin, over supply, temperature and load, the source's own drop included (derived below) |
| `ibias` | 10 µA, changing by no more than ±12% between calibration and use (derived below) |
| `clkout` load | a kit `BUFx12f_ASAP7_75t_R` input and 10 fF of wire |

The detector's reference input is a precharged edge cell that fires later the slower its input rises, while the feedback edge always comes from the divider's own output driver, so the static phase error grows with the rise time of `ref` and is not covered beyond 10 ps.

The accuracy of `vref` is derived from the records, not simulated. Every DAC tap scales with `vref`, tap(k) = 0.32 V + k × 2.222 mV at 0.500 V, so an error ε moves code k by ε × tap(k). The ring bench's worst aim margin is 5.8 mV at tt (`make ring-bench`, schematic), where 2.75 GHz, chosen at −40 °C in band 2, needs 0.443 V at 125 °C against code 58 at 0.4489 V, so the margin stays positive while 0.4489 V × |ε| < 5.8 mV, that is for |ε| < 1.29%, and ±1.2% is asked. Every lower code moves less, so code 58 sets the bound. At ±1.2% codes 6 and 58 lie at 0.329 to 0.337 V and 0.443 to 0.454 V, inside the 0.32 to 0.46 V control window over which the pump and the regulator are specified. The benches drive `vref` from 0.500 V through 100 Ω with 2 pF at the pin, which drops 0.11% at the string's current (`doc/design/dac.md`).

The accuracy of `ibias` is derived from the records, not simulated. The pump's current is its bias core's current less a fixed share of `ibias`, 1.25 µA of the 4.95 µA sink line at tt 25 °C (`doc/design/cp.md`), and the core's current goes nearly as one over its own resistor. A static error of `ibias` is measured out by the loop-gain calibration, which reads Icp·R1 on chip, so what counts is its change between calibration and use, because a table is not recalibrated while a tile runs. One pump code holds Icp·Kvco within −4.6% between the temperature ends (ff, band 1, code 8, `make gain-cp`, schematic), which leaves 5.4% of the calibration's ±10% tolerance. At ss −40 °C the pump gives 11.45 µA at code 10 (`make ring-bench`, schematic), 1.145 µA a code against 1.965 µA at tt 25 °C (`make bench-cp`, schematic), so its sink line carries about 2.9 µA there, the share is 0.43 of it, and an `ibias` change x moves Icp by −0.43 x. `ibias` must therefore hold within 5.4% / 0.43 = 12.6% of its value at calibration, and ±12% is asked. The regulator's tail and standing load and the follower's tail are fixed copies of `ibias`, and every bench ran them at 10 µA, so no absolute accuracy of `ibias` has been run. Every bench that feeds `ibias` drives it with 10 µA through 10 MΩ with 100 fF, the loop, spur, ring, noise and mismatch benches through the shared `benches/bias_source.sp`, except the loop bench's regulator ac deck (`benches/loop_regulator.sp`), which keeps an ideal 10 µA with 2 fF until the regulator's fit carries the rail capacitor's zero (`doc/notes/loop-regulator-fit-margin.md`); the spur, ring, noise and mismatch figures above were taken with an ideal 10 µA source and 2 fF on their decks, and of those benches only the spur bench at tt was run again with the real source, which gave the same −76.26 dBc (`doc/design/spur.md`).

The jitter estimate takes the reference as a stated input (`benches/noise.py`), not a measurement, and at that level the reference gives 0.07 ps of the 3.25 ps at ss (model bench in the sign-off, model estimate). A noisier reference is not covered by the jitter row.

## Registers

The registers sit on the APB port, clocked by `ref`. Each is 32 bits wide. Bits not listed read zero and ignore writes, unmapped addresses read zero, `pready` is always high and `pslverr` always low.

| address | register | reset value |
|---|---|---|
| 0x00 | CTRL | 0x0000_00C1 |
| 0x04 | STATUS | 0x0000_0000 |
| 0x08 | LOCKCFG | 0x0000_0420 |
| 0x10 + 4 (N − 6), 0x10 to 0x28 | TABLE[N], N = 6 to 12 | 0x0000_0000 |

CTRL holds the request. Every write is taken as a request with all its fields, so software writes enable, ratio and override as it wants them in every word.

| bits | field | access | reset | function |
|---|---|---|---|---|
| 0 | enable | read and write | 1 | high runs the PLL; low stops the blocks in the order of standby entry, turns off the regulator, ring, pump and DAC together, and holds them off |
| 1 | standby | read and write | 0 | high requests standby (detector and divider in reset, regulator and ring off, pump and DAC on with the DAC's buffer parked); low wakes |
| 7:4 | ratio | read and write | 12 | N, 6 to 12, and a write with a new ratio is a hop |
| 8 | start calibration | write, reads 0 | 0 | a one calibrates every ratio |
| 9 | override | read and write | 0 | manual override: the calibration after reset is skipped |

STATUS reports the sequencer in the cycle it is read, decoded from the logic's registers. A calibration reads 2 from the cycle its request is registered until the table is written, and a hop request leaves state 5 and `locked` in the cycle after its write. The four flags are sticky. The logic sets them, and writing a one to a flag clears it. A flag set in the same cycle as its clear stays set.

| bits | field | access | reset | function |
|---|---|---|---|---|
| 3:0 | state | read | 0 | sequencer state, table below |
| 4 | locked | read | 0 | the `locked` pin |
| 5 | loss of lock | read, write one to clear | 0 | a locked window was not exact, or the watchdog ended a release |
| 6 | drift | read, write one to clear | 0 | a capture fell below DAC code 6 or above 58 |
| 7 | calibration failed | read, write one to clear | 0 | calibration failed, or a request named an invalid ratio or one outside 6 to 12 |
| 8 | calibration needed | read, write one to clear | 0 | a request named a stale entry |
| 15:9 | valid | read | 0 | bit 9 + (N − 6) is TABLE[N].valid |

| state | meaning |
|---|---|
| 0 | off (enable low) |
| 1 | start-up with no calibration owed (manual override set, or a request after start-up) |
| 2 | calibrating, from the cycle after reset or after a start-calibration write until the last entry is written, the calibration's presets and own locks included |
| 3 | request or preset, and a lock that a hop request has just left |
| 4 | released, waiting for lock |
| 5 | locked, exactly while `locked` is high |
| 6 | idle, loop held in reset after a refused request, a calibration failure or the watchdog |
| 7 | standby, from the end of the entry's capture until the wake's write is registered; the wake then reads 3 |

LOCKCFG sets lock detection. The detector counts divided edges in back-to-back windows from each release, declares lock after the set number of exact windows in a row and reports loss of lock on the first window that is not exact.

| bits | field | access | reset | function |
|---|---|---|---|---|
| 7:0 | window length | read and write | 32 | reference cycles a window, a length under 8 taken as 8 |
| 11:8 | windows | read and write | 4 | exact windows in a row that declare lock, 0 taken as 1 |

TABLE[N] holds the codes of ratio N. Calibration writes it, the drift walk rewrites its DAC code and stale bit at every move of the temperature reading, and software may write it. A software write lands after the logic's own table write of the same cycle and sets the entry's references, its written DAC code and band at the present reading, so the entry follows the temperature from the written code and no other entry moves.

| bits | field | access | reset | function |
|---|---|---|---|---|
| 0 | valid | read and write | 0 | the entry may be requested |
| 1 | stale | read and write | 0 | the drift rule moved the entry's code out of DAC codes 6 to 58, or its lock timed out, and a request for it returns calibration needed |
| 6:4 | band | read and write | 0 | ring band, 0 the fastest and 7 the slowest |
| 13:8 | DAC code | read and write | 0 | preset level, tap = 0.32 V + code × 2.222 mV |
| 20:16 | pump code | read and write | 0 | 1.965 µA a code at tt 25 °C (`make bench-cp`, schematic), rising with temperature |

The architecture names two LOCKCFG fields that the RTL does not have yet, the loss-of-lock window and the number of reference cycles inside the phase window that declare lock, both latched at each release and clamped so that lock can be declared inside the watchdog. The phase-window block `lockdet` is not built, so lock is declared from exact count windows, the second field counts windows, and both fields act at once when written and are clamped only from below. CTRL, STATUS and TABLE hold every field that the architecture names.

Three rules follow from the RTL as it stands. The window length times the windows must stay under the watchdog's 500 reference cycles, or every release ends in loss of lock and a stale entry. With four windows that holds for lengths up to 124. LOCKCFG is written only while the loop is not locked, because a new length makes the running window inexact and drops lock. A read-modify-write of a TABLE word that straddles a move of the temperature reading writes back the code of the old reading as the reference at the new one, so the entry then lies off by that move; the reading moves at most once every 256 reference cycles, and a word read and written back within that time with no move between keeps its code.

## Programming

The tile uses `clkout` only while `locked` is high, and `locked` falls at every release, through every calibration and in standby, so software gates the tile clock before it writes any request that releases the loop. The logic never recalibrates by itself.

### Calibration

1. Start `ref` and settle `vref` and `ibias`, then release `reset_n` on a reference edge. CTRL comes out of reset with enable set and ratio 12, so the sequencer at once turns on the pump and its bias, the regulator and with it the ring, and the DAC, waits 16 reference cycles and calibrates every ratio from 6 to 12 with the loop open. STATUS.state reads 2 meanwhile.
2. Poll STATUS until the state leaves 2, at any interval: it reads 2 from the first cycle after reset until every entry is written. The sequencer then serves CTRL.ratio and reads 5 once locked. In the logic bench (`make logic-bench`, model) this took 10739 reference cycles (43 µs) from reset to lock at N = 12 at tt, 10667 at ss and 9611 at ff.
3. Read STATUS.valid and calibration failed. A ratio that no band brings into the aim window (DAC codes 14 to 49) is marked invalid alone and its requests are refused. A stopped divided clock (a count window under 8 edges) or a loop-gain reading at either end of the string fails calibration at once, marks every entry invalid and holds the loop in reset (state 6). In the logic bench's dead-ring case this came 67 cycles after reset.
4. Clear the sticky flags by writing ones to STATUS bits 5 to 8.

To calibrate again, for example after drift or calibration needed, gate the tile clock and write CTRL with start calibration, enable and the ratio to be served afterwards, then poll STATUS until the state leaves 2 as after reset: it reads 2 from the cycle after the write, with `locked` low, even where the write meets a capture under way. To load a table instead, write CTRL with override before the 16 start-up cycles after reset end, write each TABLE[N] with valid, band, DAC code and pump code, and then write CTRL with the ratio. A start-calibration command runs calibration whatever the override.

### Hop

1. Gate the tile clock and write CTRL with the new ratio, enable set and standby clear. A write with the running ratio is no hop.
2. `locked` falls and STATUS reads state 3 in the cycle after the write. The sequencer loads TABLE[N], ends a slot's capture that is under way, presets the filter for 15 reference cycles (60 ns) with the detector and divider in reset, starting 4 cycles after the write, 5 where the write meets the end of a capture and up to 21 where the entry still owes its walk after a move of the temperature reading (`make logic-bench`, model), and releases both on one reference edge.
3. Wait for `locked` (STATUS.state 5), polled at any interval. The frequency is within ±0.1% at most 332 ns after the request at tt, 308 ns at ss and 280 ns at ff, tables of the other temperature end included (model bench in the sign-off of commit d63e7f2, model). With LOCKCFG at its reset value `locked` rises after four exact windows, at least 128 reference cycles (512 ns) after the release, and in the logic bench at most 178 cycles (712 ns) after the preset began (`make logic-bench`, model).
4. A ratio outside 6 to 12 or an invalid entry sets calibration failed, and a stale entry sets calibration needed. A loop that was locked stays locked at its old ratio, and one that was idle stays held. Lock not declared within 500 reference cycles of the release sets loss of lock, marks the entry stale and holds the loop in reset (state 6), and a new request or a calibration is then needed.

### Drift and loss of lock

While locked the slots alternate. In the first the SAR captures VCTRL, converting twice with the comparator's inputs swapped and averaging, so the comparator's offset cancels; a captured code under 6 or over 58 sets STATUS.drift and changes nothing else, and the capture writes no code. In the second the logic raises `sense`, which puts the temperature sensor on the comparator's input, and converts it the same way. The reading moves only when two successive reads agree. At each move the arithmetic unit computes every valid entry afresh from its references, its calibrated or written code c and the reading q of that moment: the corrected code is c + d · (s1 + s2 · d), rounded once, with d the reading's move since q and s1 and s2 fixed by the entry's ratio, band, code and q (`doc/design/drift.md`). An entry whose corrected code leaves codes 6 to 58 is marked stale. The loop stays closed and locked, and no code that drives it changes.

1. On drift, let the tile run. The loop stays locked, but its level stands at the edge of the DAC window, and entries moved out of it are stale.
2. At a time when the tile can gate its clock, calibrate again by start calibration, and clear drift by writing a one to bit 6.
3. A request that returns calibration needed names a stale entry. Calibrate again before requesting it.

Over every move between the temperature ends of a corner, the rule presets an entry within 1.74, 2.17 and 1.90 codes of its level at tt, ss and ff, the truncation of the SAR's capture of the reference included (`make slope-rule`, model of the logic's arithmetic on the schematic ring and sensor).

A window that is not exact while locked sets STATUS.loss of lock, drops `locked` and restarts the wait for lock under the watchdog. In the logic bench a ±0.2, ±1 and ±3% offset was reported after 269, 77 and 45 reference cycles (`make logic-bench`, model). Software gates the tile clock until `locked` returns and clears the flag by writing a one to bit 5.

### Standby and wake

1. Gate the tile clock and write CTRL with standby, enable and the running ratio. If the loop is locked the SAR converts VCTRL first, as a check of the drift window only. Then, in consecutive reference cycles, the detector goes into reset, the divider goes into reset, and the regulator and the ring turn off. The pump, with every current steered into its dump node, and the DAC stay on, and the DAC's buffer is parked, so VCTRL floats on the filter. Every code is kept, and STATUS.state reads 7.
2. To wake at another ratio, write CTRL during standby with standby still set and the new ratio.
3. Write CTRL with standby clear. The sequencer loads the entry of CTRL.ratio, which holds its corrected code, and 2 reference cycles after the write turns on the regulator and the ring and starts the preset together. It holds the preset for 16 wake cycles and releases the loop 17 cycles (68 ns) after the regulator's enable, 19 cycles (76 ns) after the write. In the logic bench `locked` rose 181 cycles (724 ns) after the wake request, for the unchanged and the new ratio alike (`make logic-bench`, model, whose plant has no start-up of the regulator, rail or ring). A wake written while standby entry still corrects the entries after a move of the temperature reading waits for its target's code: 36 cycles to the release in the logic bench (`wake-standby-entry`).

In standby the analog blocks draw 209.6 µW at tt (standby bench in the sign-off of commit d63e7f2, schematic), 140.2 µW of it the pump, which stays on, and 53.9 µW the buffer with its inputs at the stopped rail's level, and the routed logic, whose flip-flops that the wake does not need stand behind the clock gate, 112.3 µW at the typical Liberty (flow bench in the same sign-off, flow, `doc/design/flow.md`), 321.9 µW in all against the specification's 0.5 mW. Over 100 µs of standby VCTRL floats within 0.3 mV of its captured level at every point run, at the hot points too, since the pump's off-state current goes to its dump follower rather than into the filter (`doc/design/wake.md`). From the wake request the loop is within 0.1% after at most 272 ns at tt −40 °C, 244 and 252 ns at ss −40 and 125 °C and 220 and 204 ns at ff, with the supply at capture and at wake at either end of 0.665 to 0.735 V and a ratio written in standby after a table of the other temperature end (model bench in the sign-off of commit d63e7f2, model from the wake's short runs on the schematic, `doc/design/model.md`).

Enable low stops the blocks in the order of standby entry, the pump and the DAC included, and holds them off (state 0). Enable high again runs the start-up and serves CTRL.ratio from the table with a 15-cycle preset, without calibrating, unless start calibration is written.

## Results

Every figure is the README's record of the last sign-off or of the run its row names. The ring bench's figures at each point come from the runs of `doc/design/ring.md`, whose worst figures the README gives. Rows held at both temperature ends give −40 °C / 125 °C. Jitter and phase noise are estimates from simulated impulse sensitivities and `.noise` densities, because ngspice devices are silent in transient.

| row | limit | tt | ss | ff | source | run |
|---|---|---|---|---|---|---|
| range_low, lowest frequency of the slowest band | ≤ 1.5 GHz | 0.680 / 0.876 GHz | 0.467 / 0.620 GHz | 0.987 / 1.218 GHz | schematic | ring bench, `make ring-bench` |
| range_high, highest frequency of the fastest band | ≥ 3.0 GHz | 5.160 / 3.967 GHz | 4.703 / 3.638 GHz | 5.542 / 4.230 GHz | schematic | the same |
| band_overlap, smallest, of the wider band's span | ≥ 10% | 69.8 / 59.2% | 63.5 / 50.9% | 77.2 / 68.9% | schematic | the same |
| aim margin, the project's rule, band chosen at either end held between DAC codes 6 and 58 at the other | > 0 | 5.8 mV | 10.5 mV | 11.0 mV | schematic | the same, printed at each corner's −40 °C point, which runs both ends |
| bandwidth_min, open-loop crossover over N = 6 to 12, the passive spread, the calibration's tolerance and the pump code carried from the other end | ≥ 5 MHz | 6.41 / 6.95 MHz, 7.15 MHz at 25 °C | 6.23 / 7.21 MHz | 6.63 / 6.90 MHz | model | model bench in the sign-off, `python3 -m benches.model` |
| bandwidth_max, the same | ≤ 12 MHz | 10.05 / 10.93 MHz, 9.95 MHz at 25 °C | 9.84 / 11.01 MHz | 10.20 / 10.75 MHz | model | the same |
| phase_margin, lowest, the same | ≥ 50° | 61.7° / 58.7°, 61.8° at 25 °C | 61.5° / 56.5° | 62.0° / 58.6° | model | the same |
| jitter, 10 kHz to 100 MHz at 3.0 GHz, estimate | ≤ 5 ps (stretch 4 ps) | not held | 3.25 ps (ring 2.07, R1 2.00, regulator 1.44, pump 0.41, divider 0.17, reference 0.07, buffer 0.07) | not held | model | the same, at ss |
| reference_spur | ≤ −32 dBc | −72.9 dBc | −79.5 dBc | −66.6 dBc | schematic | spur bench in the sign-off, `python3 -m benches.spur` |
| lock_typical, lock from preset codes with a phase error | ≤ 600 ns | 88.51 ns | not held | not held | schematic, settling run with the ring, buffer and the divider's count behavioural and the divider's output stage on transistors, on the loop decks' charge tolerance at an 8 ps largest step, judged against the detector and pump's lock point | loop bench in the sign-off, `python3 -m benches.settling`, at each corner's own temperature |
| lock_every_corner | ≤ 600 ns | 88.51 ns | 64.51 ns | 160.51 ns | schematic, the same | the same |
| static_phase_error, before trim | ≤ 20 ps | 3.31 ps, feedback late, the agreement run's | 7.08 ps, feedback late, the agreement run's | 5.13 ps, feedback late, the lock point's | schematic, the larger of the loop's own lock point, `vc1` held with R1, C2 and every block on VCTRL (`benches/lock_point.sp`), and the agreement run from its state (`doc/design/settling.md`), with `ref` from the loop benches' two-inverter driver | loop bench in the sign-off |
| power at 3.0 GHz in lock | ≤ 14 mW | 0.743 mW, the analog blocks; 1.58 mW with the routed logic's 0.841 mW | not held (0.650 mW) | not held (0.828 mW) | schematic, ten reference cycles with every block on transistors in the analog top; the logic from the flow, OpenSTA at the typical Liberty with its default switching activity | the same; flow bench in the sign-off |
| cycles_count and cycles_correction, the ten cycles on transistors | ≥ 1 | 12 output cycles in every reference cycle, correction of the right sign | the same | the same, at a 3 ps largest step | schematic | the same |
| model_agreement, after a phase step | ≤ 20% | 7.94% | 10.72% | 5.15% | model against schematic | the same |
| pump_start, dump node less VCTRL at the release, the larger of the settling run and the ten cycles | ≤ 5 mV | 0.373 mV | 0.018 mV | 0.393 mV | schematic | the same |
| hop_relock, 42 ordered pairs, tables from both temperature ends, a chain of 1,000 hops | ≤ 600 ns | 332 / 256 ns (table from 125 °C, N = 6 to 11, at −40 °C), 264 ns at 25 °C | 308 / 308 ns (table from 125 °C, N = 6 to 7 / the chain, N = 8 to 12) | 280 / 268 ns | model | model bench in the sign-off |
| wake_relock, from the wake request after 100 µs of standby, capture and wake each at either end of 0.665 to 0.735 V and at the point's own supply | ≤ 300 ns | 272 / 196 ns (−40 / 125 °C) | 244 / 252 ns | 220 / 204 ns | model, from the wake's short runs on the schematic; the largest preset error that still relocks inside 300 ns is 1.44 codes at ss −40 °C and 2.31 to 4.00 codes elsewhere, against the drift rule's 0.86 to 1.70 (`doc/design/model.md`) | model bench in the sign-off of commit d63e7f2 |
| standby_power, stretch, codes held, reference running | ≤ 0.5 mW | 209.6 µW, the analog blocks, 140.2 µW of it the pump that stays on; 321.9 µW with the routed logic's 112.3 µW | not held | not held | schematic; the logic from the flow, OpenSTA at the typical Liberty with the clock gate's arc disabled | standby bench in the sign-off of commit d63e7f2, `make standby-bench`; flow bench in the same sign-off |
| standby_capture and standby_order, the project's rows: every comparator decision of the capture as the RTL's, and the entry's order with the pump kept on | ≥ 1 | 12 of 12, code 35; order kept | the same | the same | schematic, the logic bench's sequence at tt replayed at each corner | standby bench in the sign-off of commit d63e7f2 |
| logic_bench failures | 0 | 0 | not held | not held | model | logic bench in the sign-off, `make logic-bench` |
| logic_setup_slow, logic_hold_slow, logic_setup_fast, logic_hold_fast, 5% derate | ≥ 0 ps | setup 208.05 / 347.72 ps, hold 42.65 / 17.73 ps at the kit's slow / fast Liberty | not held | not held | flow, OpenSTA on the routed layout | flow bench in the sign-off, `make flow-bench` |
| logic_route violations | 0 | 0 | not held | not held | flow, the detailed router | the same |
| mismatch_static_phase_error, the mean's magnitude plus 3σ over six seeds of the loop's own static phase error plus each seed's shift of the lock equation | ≤ 20 ps | 13.18 ps, worst seed 2 at +9.74 ps, feedback late | 18.51 ps, worst seed 2 at +14.86 ps | 14.58 ps, worst seed 2 at +10.98 ps | schematic block runs through the model's lock equation | loop bench in the sign-off |
| mismatch_comparator_offset after the swapped conversions, 3σ | ≤ 1 mV | 0.074 mV | not held | not held | schematic | mismatch bench, `signoff sim signoff/coctile.toml mismatch --corner tt`, 2.74 CPU minutes |
| mismatch_regulator_tracking, VREG − VCTRL, 3σ | ≤ 10 mV | 7.486 mV | not held | not held | schematic | the same |

The bandwidth rows give the open-loop unity-gain frequency, as the specification's limits define it and as the common PLL design tools take it. The closed loop's −3 dB bandwidth from the reference to the output is wider: at the cases of the lowest and highest crossover it is 12.25 and 20.56 MHz at ss 125 °C, 10.17 and 16.94 MHz at ff −40 °C and 11.37 and 16.78 MHz at tt 25 °C, with a peaking of 1.24, 1.87 and 1.80 dB at most, and over the seven points of the model rows it lies between 9.49 MHz (ss −40 °C) and 20.56 MHz (ss 125 °C) with at most 1.91 dB of peaking (model bench in the sign-off, model). The model rows are held at both temperature ends of every corner and at tt 25 °C. Every loop row is met at each corner where it is held. The static phase error is the larger of the detector and pump's own lock point at the level where the settling run ends (`benches/lock_point.sp` in the loop bench), +2.86, +1.32 and +5.13 ps at tt, ss and ff, and the agreement run from the settling run's state, +3.31, +7.08 and +0.69 ps, so the largest offset is at ss. On the pump's switch array the detector's reset pulse is 42.7 to 76.5 ps over every corner and both temperature ends, its UP/DN skew at most 0.76 ps and the crossing skew of each output pair at most 1.11 ps (`make bench-pfd`, schematic, `doc/design/pfd.md`). With the detector's first output drivers, whose pairs crossed 3.6 to 3.7 ps apart on that load, the loop locked 5 to 8 ps early. At ss −40 °C the loop bench stops in its regulator fit (`make settling-cold`), so that point has no loop figure. The whole loop on transistors for 500 ns at tt, outside the sign-off (`make model-transistors` on the loop decks' charge tolerance, by hand, schematic, before the analog top and the pump's sixteen-unit replica), reached lock in 72.5 ns with a static phase error of +2.74 ps, feedback late, and followed the model within 1.9% of its first error, 0.91 ps late of the present loop bench's lock point at tt, inside the 2 ps that the two-run form must hold. The relock rows count to ±0.1% of frequency, and the tile gets `locked` later, after the count windows of Programming.

The rows that are not met or not built yet would stand in `signoff/pending`.

| row | state | reason |
|---|---|---|
| none | | every row of the specification is met in the sign-off of commit d63e7f2, which ends `SIGNOFF PASS` |

Open items that bear on integration also stand in `signoff/pending`.

| item | what is open |
|---|---|
| `cmp-standby-gate` | the comparator has no enable, so its preamplifier draws 4 to 6 µW in standby; `dac_en` stays high in standby, so it needs an enable of its own (`doc/design/cmp.md`) |
| `cmp-ff-decisions` | the comparator's decision run at ff stops with a time step too small, so its 0.5 mV resolution is not shown at ff (`doc/notes/cmp-ff-timestep.md`) |
| `logic-phase-lock` | `locked` is declared after four exact 32-cycle count windows, so it rises at least 128 reference cycles (512 ns) after every release, although the loop is within ±0.1% in 200 to 512 ns of a hop request (model): in the logic bench `locked` rose at most 178 cycles (712 ns) after a hop's preset began and 181 cycles (724 ns) after a wake request (`make logic-bench`, model), over the 600 ns of the hop row and the 300 ns of the wake row; lock declared from the phase window of the planned `lockdet` block (`cell-lockdet`) is not built |
| `mismatch-static-budget` | the static phase error with mismatch, 13.18, 18.51 and 14.58 ps at tt, ss and ff in the loop bench, is inside the specification's 20 ps and over the architecture's 10 ps budget (`doc/design/settling.md`, `doc/design/mismatch.md`) |
| `static-agreement-gap` | the agreement run settles 5.76 ps late of the lock point at ss and 4.44 ps early of it at ff, over the 2 ps that the loop bench prints as a finding; the static phase error takes the larger of the two (`doc/design/settling.md`) |
| `pfd-reset-wire` | with twice the wire load the detector's reset pulse at ss 125 °C is 93.1 ps on the pump's switches against the architecture's 40 to 80 ps, 76.34 ps at 1× (the coincident-edge deck by hand, `doc/design/pfd.md`), and no row fails; the wire-load study, which gave 90.8 ps with the first drivers, was not run again (`doc/design/wire-load.md`) |

## Plots

The tuning curves at tt 25 °C (`doc/plots/tuning_tt.png`, `make tuning-plot`, schematic) give every band against VCTRL with the aim window shaded and DAC codes 6 and 58 dotted. The plot was made with the ring bench's earlier three-cycle reading of `clkout`, which read 0.02 to 0.25% fast (`doc/design/ring.md`).

![tuning curves at tt](plots/tuning_tt.png)

The lock transient (`doc/plots/lock_tt_500ns.png`, `make model-transistors`, schematic) is the 500 ns run with every block on transistors at tt, on the present detector. It gives the phase error at every reference edge after the release, and VCTRL through the supply ramp, the preset and the lock.

![lock transient at tt](plots/lock_tt_500ns.png)

The closed-loop phase noise by source at ss 125 °C (`doc/plots/phase_noise_ss.png`) and the jitter by source and the lowest phase margin against the calibration's bandwidth target (`doc/plots/jitter_bandwidth.png`) come from `make model-sweep` (model estimates from block runs of the schematic). That run gives 3.33 ps at the 8.5 MHz target, against the sign-off's 3.25 ps, because it was made before the pump's degeneration and the noise runs' measured lock point (`doc/design/model.md`).

![phase noise by source at ss](plots/phase_noise_ss.png)

![jitter against the bandwidth target at ss](plots/jitter_bandwidth.png)

The wire-load study (`doc/design/wire-load.md`, `make wire-study`, schematic and model) reruns the ring, model, loop and spur benches with the wire of the ring, divider and detector doubled. It was run on the detector's first output drivers and not again since. Every row that gave a figure at 1× then was met at 2×. The aim margin at tt goes from 5.8 to 18.7 mV, range_high falls by at most 98 MHz and the worst hop is 508 ns at ss. `doc/plots/tuning_tt_wire2x.png` gives the tuning curves at tt 125 °C with the doubled wire.

![tuning curves at tt 125 °C with twice the wire](plots/tuning_tt_wire2x.png)

The routed logic from the kit's stock OpenROAD flow is in `doc/plots/logic_layout.png` (`make flow-plot`).
