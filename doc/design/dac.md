# Preset DAC

The DAC is a 64-tap resistor string with a binary switch tree to `tap`, and a two-stage unity-gain buffer that presets the loop filter. The string hangs from the supply through a PMOS switch and an end resistor at the top and an end resistor and an NMOS switch at the bottom, so every tap is a fixed fraction of vdd and the DAC is ratiometric to the supply. At the nominal 0.70 V, code 0 gives 0.32 V and code 63 gives 0.46 V.

tap(code) = vdd × (0.32 V + code × 0.14 V / 63) / 0.70 V

One LSB is 2.222 mV at 0.70 V, 2.111 mV at 0.665 V (ss) and 2.333 mV at 0.735 V (ff).

| port | direction | function |
|---|---|---|
| `d0`..`d5` | in | code, full-supply logic, `d0` is the LSB, high = 1 |
| `en` | in | high = string and buffer enabled; low = string ends open and buffer bias off |
| `preset` | in | high = buffer (input = `tap`) drives VCTRL and `vc1` |
| `presetc1` | in | low = the buffer's hold capacitor tracks `tap`; the rising edge samples it; high = buffer drives `vc1` alone from the sample |
| `vctrl` | inout | loop filter node, driven only while `preset` is high |
| `vc1` | inout | C1 node of the loop filter, driven while `preset` or `presetc1` is high |
| `tap` | out | string tap selected by the code, to the comparator |
| `vdd`, `vss` | supply | 0.70 V ±5%, ground |

With `preset` and `presetc1` both low the output switches are off and the buffer draws no current, and the string still gives `tap`. The buffer runs only while `en` is high and `preset` or `presetc1` is high. `preset` and `presetc1` may be high together; VCTRL is then driven too.

## Circuit and sizing

Sizes come from the gm/ID tables swept from the kit's models (tables/gmid_tt.csv, tables/gmid_ss.csv and tables/gmid_ff.csv).

| part | devices | reason |
|---|---|---|
| string | 63 × 200 Ω between taps, 21.15 kΩ top, 28.47 kΩ bottom, all `{...*rscale}` | 11.1 µA; the end resistors are trimmed for the 0.45 kΩ and 0.33 kΩ of the switches |
| string switches | `pmos_lvt` 16 fins to vdd, `nmos_lvt` 16 fins to vss | open both ends while `en` is low |
| switch tree | 126 × `pmos_slvt` 2 fins, six levels, gates from `dk` and its inverse | the taps sit at 0.32 to 0.46 V, so a PMOS with its gate at vss has 0.32 to 0.46 V of source-gate voltage, while an NMOS with its gate at vdd has 0.2 V at ss and 0.24 V at tt at the top tap |
| bias | 20 kΩ from vdd through a PMOS switch into an `nmos_lvt` 4-fin diode, l = 42 nm | about 15 µA at tt (estimate), on only while the buffer runs |
| input stage | `nmos_slvt` pair 2 × 4 fins, `pmos_lvt` mirror 2 × 2 fins, all l = 42 nm, tail half the bias | SLVT pair: 0.6 to 1.0 µA a fin at 0.20 to 0.22 V VGS (gm/ID 24 to 28, tables/gmid_tt.csv), so at 0.32 V input the tail keeps about 0.1 V |
| output stage | current-mirror stage, `nmos_slvt` pair 2 × 4 fins, tail twice the bias, diodes 4 fins, output `pmos_lvt` and `nmos_lvt` 40 fins each, l = 42 nm | mirror ratio 10, so the output sources and sinks up to about 10 times half the tail over its standing current |
| hold capacitor | 40 fF `{...*cscale}`, sampled by an `lvt` transmission gate, 2 fins, l = 42 nm | long, low-leakage switch; the complementary pair cancels most of the injected charge |
| sense switch | `lvt` transmission gate, 2 fins, `vc1` to the buffer's minus input | feedback is taken at `vc1`, so the vc1 switch and C1 sit inside the loop and the loop is a single integrator on C1 |
| vc1 switch | `lvt` transmission gate, 96 fins each | about 0.16 kΩ, about 1 nA off-state leakage at ss 125 °C |
| vctrl switch | `lvt` transmission gate, 16 fins each | drives C2 |

Every tree switch is a single device, so the tree has 126 devices instead of 252 for transmission gates. The worst PMOS has 0.32 V of source-gate voltage, where a slvt fin is about 17 kΩ at tt and 23 kΩ at ss. A transmission gate would be about half that, but doubles the gates and the wiring on every level.

The buffer is two stages. The first stage is a 5-transistor amplifier. Its output and its mirror's diode node drive the pair of a current-mirror output stage, whose PMOS and NMOS output devices are ten times their diodes. The filter's C1 is the compensation. Because the feedback is taken at `vc1` through its own sense switch, the load seen by the loop is an integrator on C1 whatever the on-resistance of the vc1 switch.

## Results

Every figure below comes from the schematic (transistor simulation in ngspice). The comparator (`blocks/cmp.sp`) loads VCTRL and `tap`, and the real loop filter (`blocks/lf.sp`) loads VCTRL and `vc1`. Logic inputs come through kit inverters (`INVx2_ASAP7_75t_R`).

### Preset into the loop filter (design review finding 1)

`make review-dac` (`python3 -m benches.dac --review`) runs one transient a corner. The buffer first holds the filter at code 3 (the operating point with `preset` high), `preset` falls at 5 ns, the code changes to 60 at 10 ns, and `preset` rises at 20 ns and stays high until 305 ns. The code then returns to 3 and `preset` rises again at 330 ns. The error is `vc1` 60 ns after the `preset` edge at the block pin, less `vc1` at the end of the long window (280 ns after the edge). Codes 3 and 60 are 57 LSB apart, which is at least 0.12 V at every corner (the string scales with vdd).

| corner | step up (mV) | `vc1` error up (mV) | step down (mV) | `vc1` error down (mV) | half LSB (mV) | settled to half an LSB after | supply peak (µA) |
|---|---|---|---|---|---|---|---|
| tt 0.70 V 25 °C | 126.3 | 0.0001 | −126.4 | −0.0024 | 1.111 | 30 ns | 342 |
| ss 0.665 V 125 °C | 119.1 | −0.051 | −119.2 | −0.0002 | 1.056 | 47 ns | 243 |
| ff 0.735 V −40 °C | 132.9 | 0.0003 | −133.0 | −0.0000 | 1.167 | 17 ns | 483 |

At tt the step is 0.4 mV short of 57 LSB, which matches the buffer's static error at the top code (−0.37 mV, below). At ss the step is 119.1 mV, 1.2 mV short of 57 LSB and so 0.9 mV short of 0.12 V; that shortfall was not traced. VCTRL settles with `vc1` (0.026 mV at ss). The buffer is slew-limited for most of the step and then settles linearly. The supply peak is the block's whole supply current during the first 60 ns of the upward step.

### Linearity and currents (tt)

`make dac-linearity` (`python3 -m benches.dac --linearity --corner tt`) sets each code in turn with `preset` high and reads `tap` and `vc1` from the operating point. The string and standby currents come from a short transient (the supply current of the block alone, averaged over 8 ns with the buffer idle and over 10 ns with `en` low).

| figure | value |
|---|---|
| `tap` at code 0 | 0.32001 V |
| `tap` at code 63 | 0.46001 V |
| LSB, end-point fit | 2.2221 mV (formula 2.2222 mV) |
| INL, largest | 0.0001 LSB |
| DNL, largest | 0.0000 LSB |
| buffer static error `vc1` − `tap`, largest over the codes | −0.372 mV (code 63); 0.019 mV at code 0 |
| block supply current with `preset` high | 189 µA |
| string current, `en` high, buffer idle | 11.12 µA |
| block supply current with `en` low | 7.5 nA (leakage) |

### vc1 hold with presetc1

`make dac-presetc1` runs `python3 -m benches.dac --presetc1` at each corner; only tt has been run. The buffer first holds the filter at code 32 with `preset` high. `presetc1` rises at 5 ns and `preset` falls at 6 ns, and from 10 ns the code steps every 4 ns through 24 codes that cover the whole range, like a SAR, while the comparator is clocked at 250 MHz on VCTRL and `tap`. The figure is the largest departure of `vc1` from its value at the `presetc1` edge over the 106 ns that follow.

| corner | `vc1` largest departure (mV) | half LSB (mV) | `tap` peak-to-peak (mV) |
|---|---|---|---|
| tt 0.70 V 25 °C | 0.649 | 1.111 | 209.6 |

`tap` swings over more than the 140 mV window because, with `presetc1` high, only the comparator's input is on it, and the comparator's kickback reaches it through the swap gates. The SAR logic reads the comparator at the end of each evaluation, so these spikes must have settled by the next rising clock edge; that was not checked.

## What was not run

The linearity and hold runs were made at tt only. The ss and ff review figures were made with the bench's earlier transient options (without `gmin=1e-14`); the tt figures with the options as they stand. The DAC was not run with mismatch; the string is made of ideal resistors, so its INL and DNL are those of the resistor ratios and the tree leakage alone. The held-node leakage for the standby model was not measured here; with `en` low the preset buffer is off and its output floats, and the switches to VCTRL and `vc1` have 0.2 V or more of reverse gate drive at every tap.

## Interface notes

| item | value |
|---|---|
| code to voltage | tap = vdd × (0.32 V + code × 2.222 mV) / 0.70 V, code = d5..d0 |
| preset | high for 60 ns settles VCTRL and `vc1` to half an LSB; the buffer runs only while `preset` or `presetc1` is high, so it starts from off at each rising edge |
| presetc1 | `tap` is sampled on the rising edge; while `presetc1` is low the 40 fF hold capacitor loads `tap` through its switch |
| en | low: string ends open, buffer bias off, all output switches off |
| tap load | the comparator's input and, while `presetc1` is low, the hold capacitor; the tree's resistance is estimated at about 70 kΩ at the worst tap (six switches in series), not measured |
