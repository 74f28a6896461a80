# Regulator

The regulator copies the filter voltage VCTRL onto the ring rail VREG. A five-transistor amplifier (LVT input pair and tail, SLVT current-mirror load) drives the gate of an SLVT PMOS pass device that feeds VREG from the supply. VREG is sensed by the input device on the mirror's diode side and VCTRL by the device on the output side, so a rise of VREG raises the pass device's gate and the loop through the pass device is negative. The rail capacitor sets the dominant pole at VREG and the pass device's gate is the second pole.

| port | direction | function |
|---|---|---|
| `vctrl` | in | control voltage from the loop filter, 0.32 to 0.46 V |
| `vreg` | out | ring rail |
| `vbn` | in | bias gate voltage from the pump, a diode-connected `nmos_lvt` nfin=2 l=42n carrying 10 µA |
| `en` | in | full-supply logic, high = on |
| `vdd` | supply | 0.70 V ±5% |
| `vss` | supply | ground |

## Circuit and sizing

Sizes come from the gm/ID tables swept from the kit's models (tables/gmid_tt.csv, tables/gmid_ss.csv and tables/gmid_ff.csv).

| device | size | reason |
|---|---|---|
| input pair | `nmos_lvt` 2 × 384 fins, l = 21 nm | 0.16 µA a fin, VGS 0.22 V at ff −40 °C, which leaves the tail 105 mV with VCTRL at 0.32 V |
| tail | `nmos_lvt` 24 fins, l = 42 nm | 120 µA, 12 times the vbn diode |
| mirror load | `pmos_slvt` 2 × 160 fins, l = 42 nm | 0.4 µA a fin in weak inversion, so the output side stays saturated down to about 0.13 V source-drain at ss 125 °C |
| pass device | `pmos_slvt` 360 fins, l = 21 nm | 4.2 µA a fin at 0.3 V source-gate and 0.2 V dropout at ss 125 °C, 1.5 mA in all |
| standing load | `nmos_lvt` 40 fins, l = 42 nm | 200 µA from VREG to ground, 20 times the vbn diode |
| rail capacitor | 145 pF in series with 5 Ω, plus 5 pF directly on VREG | 150 pF in all, `{...*cscale}` and `{...*rscale}` |
| bias filter | 200 kΩ and 50 fF from vbn to the tail gate | 10 ns, no device at zero drain-source voltage on vbn; in standby the pull-down of the tail gate draws 2 µA of the pump's 10 µA through it, since the pump stays on |

The 5 Ω resistor in series with the rail capacitor places a zero near the loop's crossing. Without it the loop reached only 18° of margin at ff −40 °C, where the amplifier's gain is highest. The 5 pF capacitor directly on VREG carries the ring's edge currents past the resistor.

The standing load keeps the pass current above 0.35 mA. The ring draws as little as 0.19 mA at ss 125 °C, and in weak inversion the pass device's transconductance, and with it the loop bandwidth, follows its current.

With `en` low an inverter drives `standby` high, an NMOS grounds the tail gate (which turns off both the tail and the standing load), and a PMOS pulls the pass device's gate to the supply. In standby the filter resistor draws vbn/20 kΩ from the vbn line, which the pump removes in standby in any case.

## Loads

The ring (`blocks/ring.sp`) draws 0.18 to 0.99 mA from VREG over the window at ff −40 °C and ss 125 °C, nearly the same in every band. The first estimate of 0.5 to 3 mA was replaced by this measurement. The `--track` and `--step` runs load VREG with a fixed resistor for 0.2 mA (min) or 1 mA (max) at 0.4 V, which at 0.46 V draws 0.23 or 1.15 mA and so brackets the ring's current at every corner. The `--review` runs load VREG with the ring itself, followed by the buffer (`blocks/buf.sp`), the tile clock load (a BUFx12f input and 10 fF) and a transistor copy of the divider's clock input. The `--hreg` runs and `benches.reg.hreg` load VREG with a stand-in for the ring, a current that draws the ring's current at the level and rises as the cube of VREG, so that its small-signal conductance is three times its current over VREG, as the ring's own currents give over the window. Every bench makes `vbn` as the pump does, from a 10 µA source with 10 MΩ of output resistance and 100 fF, through a 2 kΩ line into the diode with 0.1 pF of decoupling.

## Results

Every figure below comes from the schematic (transistor simulation in ngspice) at the corner's own temperature. Tracking error is VREG − VCTRL. "Own current" is the regulator's supply current less the load current, that is the tail, the standing load and leakage.

### Tracking with resistive loads

`python3 -m benches.reg --track --corner CORNER` (make target `track-reg`), VCTRL at 0.32, 0.35, 0.39, 0.43 and 0.46 V.

| corner | worst error, min load | worst error, max load | own current |
|---|---|---|---|
| tt 25 °C | −0.78 mV | −2.99 mV | 320 µA |
| ss 125 °C | −2.17 mV | −8.79 mV (at 0.46 V) | 319 µA |
| ff −40 °C | −0.44 mV | −1.76 mV | 320 µA |

The amplifier and standing load draw 0.32 mA, 0.22 mW at 0.70 V, against the 0.3 mW line that the regulator shares with the pump bias.

### Closed-loop response and loop gain

`python3 -m benches.reg --step --corner CORNER` (make target `step-reg`). The closed-loop f−3dB is taken from `.ac` of VREG/VCTRL, and the step figures from a 1 mV VCTRL step through 100 Ω. The loop gain is an `.ac` run with the loop broken at the sensing gate by a 1 kH inductor (closed at DC) and a 1 F capacitor that carries the test signal, in a transistor copy of the block whose sensing gate is brought out.

| corner | load | f−3dB (.ac) | f−3dB from step | 10–90% rise | overshoot | DC loop gain | unity gain | phase margin |
|---|---|---|---|---|---|---|---|---|
| tt 25 °C | min | 343 MHz | 396 MHz | 1.25 ns | 0% | 50.9 dB | 461 MHz | 100° |
| tt 25 °C | max | 1061 MHz | 1116 MHz | 0.44 ns | 0% | 45.1 dB | 932 MHz | 87° |
| ss 125 °C | min | 84 MHz | 89 MHz | 4.08 ns | 0% | 43.3 dB | 132 MHz | 116° |
| ss 125 °C | max | 261 MHz | 261 MHz | 1.98 ns | 0% | 37.6 dB | 529 MHz | 107° |
| ff −40 °C | min | 693 MHz | 796 MHz | 0.49 ns | 0% | 54.0 dB | 655 MHz | 88° |
| ff −40 °C | max | 1504 MHz | 1592 MHz | 0.23 ns | 0% | 48.7 dB | 1199 MHz | 81° |

The requirement of f−3dB ≥ 70 MHz and phase margin ≥ 60° is met at both loads and every corner. The aim of 100 MHz is missed only at ss 125 °C with the light load (84 MHz). The step figures come from a small step because the weak-inversion pass device is far from linear for larger ones, so the `.ac` values are the ones for the loop model's two-pole Hreg.

### Closed-loop poles for the loop model

`benches.reg.hreg(corner, load_current_a, level)` runs `.ac` of VREG/VCTRL with VCTRL at the level through 100 Ω, at the corner's temperature, and fits the response with real poles from 1 to 25 MHz, where the loop's phase margin is set. The fit must follow every point within 5%, and a second pole that lies more than ten times above 25 MHz cannot be placed from those points, so one equivalent pole comes back where the response is that of a pole well above the band. A fit over the whole response was tried first and left out, because at light load the rail capacitor's 5 Ω series resistor puts a zero near the 3 dB point, which no pair of real poles follows within 10%. A call takes about a CPU second. `make hreg-reg` (`python3 -m benches.reg --hreg --corner CORNER`) runs it over the window with the ring's current at ss 125 °C (min: 0.19, 0.25, 0.35, 0.46 and 0.56 mA) and at ff −40 °C (max: 0.21, 0.33, 0.53, 0.77 and 0.99 mA), and prints the pole and the f−3dB of the same response.

| corner | ring current | pole at 0.32 / 0.35 / 0.39 / 0.43 / 0.46 V (MHz) | f−3dB at the same levels (MHz) |
|---|---|---|---|
| tt 25 °C | min | 312 / 344 / 388 / 418 / 428 | 358 / 420 / 519 / 600 / 638 |
| tt 25 °C | max | 324 / 388 / 468 / 518 / 515 | 380 / 510 / 700 / 857 / 907 |
| ss 125 °C | min | 108 / 125 / 146 / 153 / 138 | 88 / 102 / 122 / 128 / 111 |
| ss 125 °C | max | 115 / 148 / 184 / 180 / 121 | 94 / 125 / 168 / 157 / 94 |
| ff −40 °C | min | 592 / 653 / 740 / 816 / 867 | 666 / 761 / 898 / 1026 / 1124 |
| ff −40 °C | max | 613 / 730 / 886 / 1023 / 1105 | 692 / 860 / 1096 / 1324 / 1488 |

Every response is fitted by a single pole from 1 to 25 MHz, so the regulator adds its phase to the loop as one pole of 108 to 1105 MHz. The lowest f−3dB is 88 MHz at ss 125 °C with the light load at 0.32 V, against the 70 MHz that the architecture asks. With the heavy current at ss the pole falls again at 0.46 V (121 MHz), which is where the pass device has the least headroom.

### Review of headroom with the ring (design review finding 4)

`make review-reg` (`python3 -m benches.reg --review`). The ring runs in the band whose frequency at VCTRL = 0.39 V is nearest 1.5 GHz (N = 6) or 3.0 GHz (N = 12), found by the bench from all eight bands at that corner. Figures are averages over the whole ring cycles of the last 4 ns of a 9 ns run; VREG moved less than 0.02 mV between the two halves of that stretch at every point. Pair VDS is given for the sensing and the reference device.

| corner | load | VCTRL | ring | ring current | tail VDS | pair VDS | pass VSD | pass VSG | error |
|---|---|---|---|---|---|---|---|---|---|
| ff −40 °C | N = 6, band 7 | 0.32 V | 0.99 GHz | 0.21 mA | 105 mV | 415/400 mV | 415 mV | 230 mV | −0.37 mV |
| ff −40 °C | N = 6, band 7 | 0.35 V | 1.33 GHz | 0.33 mA | 133 mV | 385/361 mV | 386 mV | 240 mV | −0.58 mV |
| ff −40 °C | N = 6, band 7 | 0.39 V | 1.82 GHz | 0.53 mA | 171 mV | 346/309 mV | 346 mV | 255 mV | −0.91 mV |
| ff −40 °C | N = 6, band 7 | 0.43 V | 2.32 GHz | 0.77 mA | 210 mV | 307/255 mV | 306 mV | 270 mV | −1.28 mV |
| ff −40 °C | N = 6, band 7 | 0.46 V | 2.68 GHz | 0.99 mA | 239 mV | 277/215 mV | 277 mV | 282 mV | −1.59 mV |
| ff −40 °C | N = 12, band 2 | 0.32 V | 1.81 GHz | 0.22 mA | 105 mV | 415/400 mV | 415 mV | 230 mV | −0.37 mV |
| ff −40 °C | N = 12, band 2 | 0.35 V | 2.36 GHz | 0.33 mA | 133 mV | 385/361 mV | 386 mV | 241 mV | −0.58 mV |
| ff −40 °C | N = 12, band 2 | 0.39 V | 3.10 GHz | 0.53 mA | 171 mV | 346/308 mV | 346 mV | 255 mV | −0.91 mV |
| ff −40 °C | N = 12, band 2 | 0.43 V | 3.82 GHz | 0.78 mA | 210 mV | 307/255 mV | 306 mV | 270 mV | −1.28 mV |
| ff −40 °C | N = 12, band 2 | 0.46 V | 4.33 GHz | 0.99 mA | 239 mV | 277/215 mV | 277 mV | 282 mV | −1.59 mV |
| ss 125 °C | N = 6, band 3 | 0.32 V | 1.08 GHz | 0.19 mA | 164 mV | 363/334 mV | 347 mV | 167 mV | −1.64 mV |
| ss 125 °C | N = 6, band 3 | 0.35 V | 1.28 GHz | 0.25 mA | 191 mV | 333/296 mV | 317 mV | 178 mV | −2.06 mV |
| ss 125 °C | N = 6, band 3 | 0.39 V | 1.55 GHz | 0.35 mA | 228 mV | 294/243 mV | 278 mV | 193 mV | −2.73 mV |
| ss 125 °C | N = 6, band 3 | 0.43 V | 1.82 GHz | 0.46 mA | 266 mV | 256/189 mV | 239 mV | 210 mV | −3.60 mV |
| ss 125 °C | N = 6, band 3 | 0.46 V | 2.03 GHz | 0.56 mA | 294 mV | 227/147 mV | 210 mV | 224 mV | −4.57 mV |
| ss 125 °C | N = 12, band 0 | 0.32 V | 2.27 GHz | 0.18 mA | 164 mV | 363/335 mV | 347 mV | 166 mV | −1.58 mV |
| ss 125 °C | N = 12, band 0 | 0.35 V | 2.58 GHz | 0.24 mA | 191 mV | 333/297 mV | 317 mV | 176 mV | −1.98 mV |
| ss 125 °C | N = 12, band 0 | 0.39 V | 2.98 GHz | 0.33 mA | 229 mV | 294/246 mV | 278 mV | 191 mV | −2.61 mV |
| ss 125 °C | N = 12, band 0 | 0.43 V | 3.36 GHz | 0.43 mA | 266 mV | 255/193 mV | 238 mV | 206 mV | −3.41 mV |
| ss 125 °C | N = 12, band 0 | 0.46 V | 3.64 GHz | 0.51 mA | 294 mV | 227/152 mV | 209 mV | 219 mV | −4.29 mV |

The tail keeps 105 mV at ff −40 °C with VCTRL at 0.32 V, and the pass device needs at most 224 mV of its source-gate voltage at ss 125 °C with VCTRL at 0.46 V, where the reference input device still has 147 mV. The worst tracking error with the ring is −4.6 mV. At ss 125 °C band 0, the fastest, reaches only 2.98 GHz at 0.39 V, so 3.0 GHz sits above mid-window there; that is a matter for the ring.

### Standby

`python3 -m benches.reg --standby --corner CORNER` (make target `standby-reg`), `en` driven through 1 kΩ. The standby figures are an operating point with `en` low and the light load. The wake time runs from a 20 ps rise of `en` until VREG stays within 1 mV of its final value, with VCTRL held at 0.39 V.

| corner | VREG | pass gate | tail gate | supply current | wake, min load | wake, max load |
|---|---|---|---|---|---|---|
| tt 25 °C | 1.2 mV | 700.0 mV | 2.4 mV | 0.62 µA | 16.9 ns | 17.3 ns |
| ss 125 °C | 22.4 mV | 664.9 mV | 2.9 mV | 11.2 µA | 33.8 ns | 35.3 ns |
| ff −40 °C | 0.1 mV | 735.0 mV | 2.1 mV | 0.03 µA | 13.2 ns | 13.0 ns |

Most of the wake time is the bias filter's 10 ns time constant (14 ns at ss) followed by the rail's charge through the pass device. These are the runs with the 200 kΩ filter resistor, by hand (schematic). With the first filter, 20 kΩ and 0.5 pF, the tail gate sat at 10 to 17 mV and the wake took 17.7 to 47.3 ns (46.1 and 50.1 ns at ss 125 °C in a rerun), because the pull-down then took most of the bench's 10 µA from `vbn` and the bias came back with the pump's diode at the enable. Its ac response at ss 125 °C with the ring's heavy current is the same within 1 MHz with either filter (`--hreg`: 147.4, 183.6, 179.4 and 120.8 MHz at 0.35 to 0.46 V against 148, 184, 180 and 121), since the filter's corner is unchanged (`doc/notes/wake-standby-bias.md`).

## What was not run

The `--track` and `--step` runs were repeated at ss 125 °C and ff −40 °C after the bench's bias was given the pump's source impedance, line resistor and decoupling, and gave the figures of the tables above within 0.01 mV of tracking error, 0.5% of f−3dB and unity-gain frequency, and 1° of phase margin. The `--review`, `--standby` and tt runs were not repeated. `hreg` stands the ring in by a current law, not by the running ring, which has no small-signal operating point.


Mismatch (random offset of the pair and mirror) was not simulated. The tracking runs and the loop-gain runs were made at each corner's own temperature only. The regulator's output noise, its supply rejection and the VREG ripple at the reference frequency were not simulated here. The loop-gain and step runs use the resistive loads, because a running ring has no small-signal operating point.
