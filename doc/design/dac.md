# Preset DAC

The DAC is a 64-tap resistor string with a binary switch tree to `tap`, and a two-stage unity-gain buffer that presets the loop filter. The string hangs from the reference input `vref` through one PMOS switch and a top resistor, and its bottom resistor goes to ground. No part of the string's path depends on vdd, so every code is the same voltage at every supply. With `vref` at 0.500 V, code 0 gives 0.32 V and code 63 gives 0.46 V.

tap(code) = 0.32 V + code × 0.14 V / 63

One LSB is 2.222 mV at every corner and supply. `benches.dac.tap(code)` gives this value.

## Reference input

`vref` is 0.500 V from the SoC's reference (a bandgap at that value, or a divided and buffered one), chosen because it is a round value that such a reference gives from a 0.665 V supply while leaving 40 mV above the top tap for the switch and the top resistor. The string draws 5.56 µA from it at tt (4.63 µA at ss and 6.94 µA at ff, where the resistors spread by ±20%). Every tap scales with `vref`, so an error ε in `vref` moves code k by ε × tap(k).

The aim margin sets the accuracy. The ring bench's worst aim margin is 11.2 mV (ff, 125 °C, `make ring-bench`, schematic), which is the distance by which the worst target stays inside the window of DAC codes 6 to 58 under the two-temperature rule. Code 58 is 0.449 V, so `vref` must stay within ±2.5% of 0.500 V for that margin to stay positive. The DAC asks for ±2% (±10 mV) over supply, temperature and load, which moves code 58 by at most 9.0 mV and code 6 by at most 6.7 mV. The source resistance counts against that. The benches drive `vref` from 0.500 V through 100 Ω with 2 pF of decoupling at the pin, which drops 0.56 mV (0.11%) at the string's current and moves code 63 down by 0.51 mV.

| port | direction | function |
|---|---|---|
| `d0`..`d5` | in | code, full-supply logic, `d0` is the LSB, high = 1 |
| `en` | in | high = string and buffer enabled; low = string ends open and buffer bias off |
| `preset` | in | high = buffer (input = `tap`) drives VCTRL and `vc1` |
| `presetc1` | in | low = the buffer's hold capacitor tracks `tap`; the rising edge samples it; high = buffer drives `vc1` alone from the sample |
| `vctrl` | inout | loop filter node, driven only while `preset` is high |
| `vc1` | inout | C1 node of the loop filter, driven while `preset` or `presetc1` is high |
| `tap` | out | string tap selected by the code, to the comparator |
| `vref` | in | 0.500 V ±2% reference, 5.56 µA at tt while `en` is high |
| `vdd`, `vss` | supply | 0.70 V ±5%, ground |

With `preset` and `presetc1` both low the output switches are off and the buffer draws no current, and the string still gives `tap`. The buffer runs only while `en` is high and `preset` or `presetc1` is high. `preset` and `presetc1` may be high together; VCTRL is then driven too.

## Circuit and sizing

Sizes come from the gm/ID tables swept from the kit's models (tables/gmid_tt.csv, tables/gmid_ss.csv and tables/gmid_ff.csv).

| part | devices | reason |
|---|---|---|
| string | 63 × 400 Ω between taps, 6.92 kΩ top, 57.6 kΩ bottom, all `{...*rscale}` | 5.56 µA from 0.500 V; the top resistor is trimmed for the 0.28 kΩ of the switch at tt |
| string switch | `pmos_slvt` 32 fins from `vref`, gate on `en` inverted, body at `vref` | cuts the string's current while `en` is low; with its gate at vss and its body at `vref`, its resistance depends on `vref` and not on vdd, and at 32 fins its spread over corners (about ±0.1 kΩ) moves the top tap by about 0.5 mV |
| switch tree | 126 × `pmos_slvt` 2 fins, six levels, gates from `dk` and its inverse | the taps sit at 0.32 to 0.46 V, so a PMOS with its gate at vss has 0.32 to 0.46 V of source-gate voltage, while an NMOS with its gate at vdd has 0.2 V at ss and 0.24 V at tt at the top tap |
| bias | 20 kΩ from vdd through a PMOS switch into an `nmos_lvt` 4-fin diode, l = 42 nm | about 15 µA at tt (estimate), on only while the buffer runs |
| input stage | `nmos_slvt` pair 2 × 4 fins, `pmos_lvt` mirror 2 × 2 fins, all l = 42 nm, tail half the bias | SLVT pair: 0.6 to 1.0 µA a fin at 0.20 to 0.22 V VGS (gm/ID 24 to 28, tables/gmid_tt.csv), so at 0.32 V input the tail keeps about 0.1 V |
| output stage | current-mirror stage, `nmos_slvt` pair 2 × 4 fins, tail twice the bias, diodes 4 fins, output `pmos_lvt` and `nmos_lvt` 40 fins each, l = 42 nm | mirror ratio 10, so the output sources and sinks up to about 10 times half the tail over its standing current |
| hold capacitor | 40 fF `{...*cscale}`, sampled by an `lvt` transmission gate, 2 fins, l = 42 nm | long, low-leakage switch; the complementary pair cancels most of the injected charge |
| sense switch | `lvt` transmission gate, 2 fins, `vc1` to the buffer's minus input | feedback is taken at `vc1`, so the vc1 switch and C1 sit inside the loop and the loop is a single integrator on C1 |
| vc1 switch | `lvt` transmission gate, 96 fins each | about 0.16 kΩ; off, with `out` parked, at most 0.85 nA into the filter together with the vctrl switch (see the idle current below) |
| vctrl switch | `lvt` transmission gate, 16 fins each | drives C2 |
| idle park | `lvt` transmission gate, 1 fin each, l = 42 nm, from `out` to `string31` (0.389 V), on while `en` is high and the buffer idle, from a nand of `en` and `runb` | holds `out` near the filter's level so that the output switches have no voltage to leak with; a floating `out` rose to 0.6 V at 125 °C and let 34 to 38 nA into the filter (see the note on the idle leakage) |

Every tree switch is a single device, so the tree has 126 devices instead of 252 for transmission gates. The worst PMOS has 0.32 V of source-gate voltage, where a slvt fin is about 17 kΩ at tt and 23 kΩ at ss. A transmission gate would be about half that, but doubles the gates and the wiring on every level.

The buffer is two stages. The first stage is a 5-transistor amplifier. Its output and its mirror's diode node drive the pair of a current-mirror output stage, whose PMOS and NMOS output devices are ten times their diodes. The filter's C1 is the compensation. Because the feedback is taken at `vc1` through its own sense switch, the load seen by the loop is an integrator on C1 whatever the on-resistance of the vc1 switch.

## Results

Every figure below comes from the schematic (transistor simulation in ngspice). The comparator (`blocks/cmp.sp`) loads VCTRL and `tap`, and the real loop filter (`blocks/lf.sp`) loads VCTRL and `vc1`. Logic inputs come through kit inverters (`INVx2_ASAP7_75t_R`).

### Preset into the loop filter (design review finding 1)

`make review-dac` (`python3 -m benches.dac --review`) runs one transient a corner. The buffer first holds the filter at code 3 (the operating point with `preset` high), `preset` falls at 5 ns, the code changes to 60 at 10 ns, and `preset` rises at 20 ns and stays high until 305 ns. The code then returns to 3 and `preset` rises again at 330 ns. The error is `vc1` 60 ns after the `preset` edge at the block pin, less `vc1` at the end of the long window (280 ns after the edge). Codes 3 and 60 are 57 LSB apart, 126.7 mV at every corner.

| corner | step up (mV) | `vc1` error up (mV) | step down (mV) | `vc1` error down (mV) | half LSB (mV) | settled to half an LSB after | supply peak (µA) |
|---|---|---|---|---|---|---|---|
| tt 0.70 V 25 °C | 126.3 | 0.0001 | −126.4 | −0.0024 | 1.111 | 30 ns | 342 |
| ss 0.665 V 125 °C | 125.1 | −0.310 | −125.1 | 0.0009 | 1.111 | | 232 |
| ff 0.735 V −40 °C | 132.9 | 0.0003 | −133.0 | −0.0000 | 1.167 | 17 ns | 483 |

The ss row comes from the string hung from `vref` (`python3 -m benches.dac --review --corner ss`, 6.3 CPU minutes). The tt and ff rows come from the earlier string, which hung from vdd, and were not rerun; with it the step was 57 LSB of a supply-scaled LSB (126.3 mV at tt, 132.9 mV at ff), so the settling figures there are for steps of about the size the present string gives. At ss the step is 125.1 mV, 1.6 mV short of 57 LSB (126.7 mV). The 100 Ω source drop accounts for 0.14 mV of that, and the rest, like the 1.2 mV shortfall of the earlier string at ss, was not traced. The time to half an LSB was not read from the new ss run. VCTRL settles with `vc1` (0.026 mV at ss). The buffer is slew-limited for most of the step and then settles linearly. The supply peak is the block's whole supply current during the first 60 ns of the upward step.

### Taps over the supply (design review finding 12)

`make dac-supply` runs `python3 -m benches.dac --linearity --corner C` at tt, ss and ff, and `make dac-linearity` runs it at tt alone. The deck `benches/dac_supply.sp` sets each code in turn with `preset` high and sweeps the supply through 0.665, 0.70 and 0.735 V in one DC sweep a code, reading `tap` and `vc1` at each point. The code bits come through kit inverters (`INVx2_ASAP7_75t_R`) that run from the swept supply, `vref` comes from 0.500 V through 100 Ω with 2 pF, and the real filter and comparator load the DAC. The figure is the largest difference of a tap from its value at 0.70 V over all 64 codes at 0.665 and 0.735 V, against a quarter LSB. The string and standby currents come from a short transient (averaged over 8 ns with the buffer idle and over 10 ns with `en` low).

| figure | tt 0.70 V 25 °C | ss 0.665 V 125 °C | ff 0.735 V −40 °C | required |
|---|---|---|---|---|
| largest tap difference from 0.70 V, at 0.665 and 0.735 V | 0.0005 LSB (code 43) | 0.0027 LSB (code 61) | 0.0005 LSB (code 4) | 0.25 LSB |
| largest `vc1` difference from 0.70 V through the buffer | 0.132 LSB | 0.312 LSB | 0.075 LSB | |
| `tap` at code 0 and code 63, at 0.70 V | 0.319648 V, 0.459496 V | 0.319470 V, 0.459237 V | 0.319679 V, 0.459538 V | |
| largest tap error from tap(code) | 0.227 LSB | 0.343 LSB | 0.208 LSB | |
| LSB, end-point fit | 2.2198 mV | 2.2185 mV | 2.2200 mV | 2.2222 mV |
| INL and DNL, largest | 0.0004 and 0.0004 LSB | 0.0017 and 0.0007 LSB | 0.0004 and 0.0004 LSB | |
| buffer static error `vc1` − `tap`, largest over the codes | 0.369 mV | 0.940 mV | 0.207 mV | |
| string current from `vref`, `en` high, buffer idle | 5.55 µA | 4.62 µA | 6.94 µA | |
| block supply current from vdd with `en` low | 7.3 nA | 170.9 nA | 2.7 nA | |
| current from `vref` with `en` low | 0.02 nA | 8.7 nA | 0.00 nA | |
| CPU time | 2.5 min | 2.4 min | 4.1 min | |

Every worst tap difference came at 0.665 V. The largest tap error from tap(code) is at code 63 at every corner and is nearly all the drop across the 100 Ω source (0.23 LSB at tt) and, at ss, the higher resistance of the string switch. The buffered `vc1` moves more with the supply than the tap, and most at code 63 at every corner, where the buffer's output has the least headroom. At ss it moves 0.31 LSB (0.69 mV at code 63), which is within the preset's half LSB but more than a quarter. A code captured and preset at different supplies therefore differs by at most that amount at ss.

### Idle current into the filter

`make dac-idle` runs `python3 -m benches.dac --idle --corner C --temp T` at tt, ss and ff at −40 and 125 °C. The deck `benches/dac_idle.sp` holds VCTRL and `vc1` at the tap of codes 6, 32 and 58 by voltage sources, with `en` high and the buffer idle, the state of the DAC while the loop is locked, and reads the current that the DAC and the comparator put into both nodes after 3 µs of transient, since the idle nodes settle on leakage alone. The shift is that current times the 4 ns reference period over 11 µA, under the loop's lowest pump current, so it is an upper bound; current into the filter moves the lock point early. The bench fails above 0.5 ps. Schematic; about 5 CPU seconds a point.

| point | current into the filter, codes 6, 32, 58 (nA) | tap error, codes 6, 32, 58 (mV) | shift of the static phase error, bound (ps) |
|---|---|---|---|
| tt −40 °C | −0.05, −0.09, −0.16 | −0.24, −0.28, −0.32 | +0.06 |
| tt 25 °C | −0.06, −0.10, −0.17 | −0.37, −0.43, −0.49 | +0.06 |
| tt 125 °C | −0.00, −0.13, −0.52 | +0.17, +0.18, −0.34 | +0.19 |
| ss −40 °C | −0.04, −0.07, −0.12 | −0.21, −0.25, −0.28 | +0.04 |
| ss 125 °C | +0.08, −0.10, −0.85 | +0.26, +0.28, −0.30 | +0.31 |
| ff −40 °C | −0.07, −0.14, −0.22 | −0.34, −0.40, −0.45 | +0.08 |
| ff 125 °C | −0.05, −0.16, −0.41 | −0.03, −0.05, −0.51 | +0.15 |

Before the park, the same bench gave 37.1, 36.8 and 36.3 nA at tt 125 °C, 37.9, 37.6 and 37.1 nA at ss 125 °C and 33.9, 33.5 and 33.1 nA at ff 125 °C, a bound of −12.3 to −13.8 ps, and −0.55 to −0.83 mV of tap error there; at 25 °C it gave the same currents as with the park within 0.08 nA (the DAC of commit fbde7be). The park's current into the string moves the taps at 125 °C by +0.3 to +0.9 mV against the unparked DAC, and with the park no tap lies more than 0.51 mV (0.23 LSB) from tap(code) at any point, against 0.83 mV without it. The park is off while the buffer runs. With it, `python3 -m benches.dac --review --corner ss` gave the ss row of the preset table again (step up 125.07 mV, `vc1` error up −0.3105 mV, step down −125.12 mV, error down +0.0006 mV, supply peak 232.4 µA; 6.8 minutes of wall time, one process); tt and ff were not rerun.

### vc1 hold with presetc1

`make dac-presetc1` runs `python3 -m benches.dac --presetc1` at each corner; only tt has been run. The buffer first holds the filter at code 32 with `preset` high. `presetc1` rises at 5 ns and `preset` falls at 6 ns, and from 10 ns the code steps every 4 ns through 24 codes that cover the whole range, like a SAR, while the comparator is clocked at 250 MHz on VCTRL and `tap`. The figure is the largest departure of `vc1` from its value at the `presetc1` edge over the 106 ns that follow.

| corner | `vc1` largest departure (mV) | half LSB (mV) | `tap` peak-to-peak (mV) |
|---|---|---|---|
| tt 0.70 V 25 °C | 0.649 | 1.111 | 209.6 |

`tap` swings over more than the 140 mV window because, with `presetc1` high, only the comparator's input is on it, and the comparator's kickback reaches it through the swap gates. The SAR logic reads the comparator at the end of each evaluation, so these spikes must have settled by the next rising clock edge; that was not checked.

## What was not run

The hold run was made at tt only, with the earlier string. The ss and ff review figures were made with the bench's earlier transient options (without `gmin=1e-14`); the tt figures with the options as they stand. The DAC was not run with mismatch; the string is made of ideal resistors, so its INL and DNL are those of the resistor ratios and the tree leakage alone. The held-node leakage for the standby model was not measured here; with `en` low the preset buffer is off and its output floats, and the switches to VCTRL and `vc1` have 0.2 V or more of reverse gate drive at every tap.

With the idle park only the ss preset run and the idle runs were made. The linearity sweep, which holds `preset` high, and the hold run, in which the buffer runs, have the park off; they were not repeated. With `en` low the park is off too, so the standby and wake benches see the DAC as before; they were not rerun.

## Interface notes

| item | value |
|---|---|
| code to voltage | tap = 0.32 V + code × 2.222 mV with `vref` at 0.500 V, code = d5..d0 |
| preset | high for 60 ns settles VCTRL and `vc1` to half an LSB; the buffer runs only while `preset` or `presetc1` is high, so it starts from off at each rising edge |
| presetc1 | `tap` is sampled on the rising edge; while `presetc1` is low the 40 fF hold capacitor loads `tap` through its switch |
| en | low: string ends open, buffer bias off, all output switches off |
| tap load | the comparator's input and, while `presetc1` is low, the hold capacitor; the tree's resistance is estimated at about 70 kΩ at the worst tap (six switches in series), not measured |
