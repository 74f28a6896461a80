# Ring oscillator

The ring is four pseudo-differential stages on the regulated rail VREG. Each stage holds two main inverters, one for each phase, and a latch of two smaller inverters between the stage's two outputs that keeps them complementary. The first stage takes its inputs crossed from the last, which gives the one net inversion that the differential loop needs. Every stage output carries a 3-bit binary capacitor bank. Frequency is set coarsely by the band code and finely by VREG, which the regulator copies from VCTRL.

| port | direction | function |
|---|---|---|
| `vreg` | supply | regulated rail, 0.32 to 0.46 V over the control window |
| `band0`, `band1`, `band2` | in | band code from the logic, full-supply levels (0 / vdd) |
| `outp`, `outn` | out | last-stage outputs, 0 to VREG, to the buffer |
| `vss` | supply | ground |

## Band code

Bit k high connects 2^k unit capacitors (8 fF each, scaled by `cscale`) on every one of the eight stage outputs. Band code 0 is therefore the fastest band and code 7 the slowest, with 56 fF added on every output. Each capacitor hangs from its output and is switched to ground at its bottom plate by an LVT NMOS whose gate is the band bit itself, so the switch sees the full supply on its gate whatever the ring swing. A switched-off capacitor floats in series with the small junction of its switch.

## Sizing

| device | flavour | nfin | l | reason |
|---|---|---|---|---|
| main inverter, n and p | slvt | 64 | 84 nm | SLVT spreads least near threshold: the inverter delay at 0.32 V spans 7.2 to 7.9 ps over tt, ss and ff against 14 to 19 ps for LVT (`tables/delay_tt.csv`, `_ss`, `_ff`). Four times the minimum length lowers flicker and puts the fastest band near 4.1 GHz at 0.43 V (tt), above the 3.0 GHz that the slow hot corner needs. |
| latch inverter, n and p | slvt | 40 | 84 nm | 5/8 of the main inverter. At 3/8 the ring's common mode latched up at 125 °C (see the note on common-mode latch-up). |
| bank switch, unit | lvt | 4 | 21 nm | About 1.7 kΩ at full gate drive (`tables/gmid_tt.csv`), so the unit's r·c is 14 ps against a 40 ps stage delay at 3 GHz. The 2- and 4-unit switches scale with their capacitors. |
| bank capacitor, unit | ideal | | | 8 fF × `cscale`. It sets the ratio between the fastest and the slowest band near 3, enough for the corner spread of 1.5 to 3.0 GHz. |

The device count was scaled so that the ring draws about 0.6 mA at 3 GHz (0.26 mW at tt). That is well inside the 1.0 mW budget, and the extra current lowers thermal phase noise, since width scales current and capacitance together and leaves the frequency unchanged.

## Results

Every figure below is from the schematic (transistor simulation in ngspice) with the real regulator `reg` feeding VREG from VCTRL, the real buffer `buf` loaded by a kit `BUFx12f_ASAP7_75t_R` input and 10 fF of wire on `clkout`, and a transistor copy of the divider's clock input on `clkdiv`. Frequency is measured at `clkout` from 4 ns after the start, with trap integration and at least 50 time steps a cycle.

Frequency at `clkout` in GHz against VCTRL and Kvco in GHz/V, tt, 0.70 V, 25 °C (`python3 -m benches.ring --corner tt`):

| band | 0.32 V | 0.35 V | 0.39 V | 0.43 V | 0.46 V | Kvco at 0.39 V |
|---|---|---|---|---|---|---|
| 0 | 2.47 | 2.94 | 3.55 | 4.13 | 4.54 | 14.9 |
| 1 | 1.90 | 2.32 | 2.88 | 3.43 | 3.82 | 13.9 |
| 2 | 1.52 | 1.88 | 2.38 | 2.88 | 3.24 | 12.4 |
| 3 | 1.27 | 1.59 | 2.03 | 2.47 | 2.79 | 11.0 |
| 4 | 1.09 | 1.36 | 1.75 | 2.14 | 2.43 | 9.7 |
| 5 | 0.95 | 1.20 | 1.54 | 1.90 | 2.16 | 8.8 |
| 6 | 0.84 | 1.07 | 1.38 | 1.70 | 1.94 | 7.9 |
| 7 | 0.76 | 0.96 | 1.25 | 1.54 | 1.76 | 7.2 |

Kvco is the slope at mid-window (0.39 V). At 3.0 GHz, in each band that reaches it, the same run gives:

| band | VCTRL at 3.0 GHz | Kvco at 3.0 GHz (GHz/V) |
|---|---|---|
| 0 | 0.354 V | 15.5 |
| 1 | 0.399 V | 13.8 |
| 2 | 0.440 V (outside the aim window) | 12.2 |

The tuning curves are in the plot `doc/plots/tuning_tt.png`, made by `make tuning-plot` (`python3 -m benches.ring --corner tt --plot doc/plots/tuning_tt.png`), from the schematic at tt, 25 °C.

Range at every corner and temperature end (`make ring-bench`, each line `python3 -m benches.ring --corner C --temp T`):

| corner | supply | temperature | f_min (GHz) | f_max (GHz) | overlap_min (%) | aim_margin (mV) | band at 3.0 GHz | VCTRL at 3.0 GHz (V) | Kvco at 3.0 GHz (GHz/V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.70 V | 25 °C | 0.76 | 4.54 | 65 | 29.4 | 1 | 0.399 | 13.8 |
| tt | 0.70 V | -40 °C | 0.68 | 5.16 | 70 | 25.3 | 1 | 0.386 | 18.4 |
| tt | 0.70 V | 125 °C | 0.88 | 3.97 | 59 | 14.2 | 0 | 0.364 | 10.6 |
| ss | 0.665 V | -40 °C | 0.47 | 4.70 | 64 | 16.4 | 0 | 0.366 | 19.2 |
| ss | 0.665 V | 125 °C | 0.62 | 3.64 | 51 | 17.5 | 0 | 0.392 | 9.8 |
| ff | 0.735 V | -40 °C | 0.99 | 5.54 | 77 | 13.7 | 2 | 0.385 | 18.3 |
| ff | 0.735 V | 125 °C | 1.22 | 4.23 | 69 | 11.2 | 1 | 0.382 | 10.3 |

The specification's rows ask for f_min at most 1.5 GHz, f_max at least 3.0 GHz and an overlap of at least 10%. The project also asks for a positive aim margin, the worst distance by which a target of 1.50 to 3.00 GHz (250 MHz steps) lies inside the aim window of 0.35 to 0.43 V in its best band. Every point run meets all four. The tightest aim margin is 11.2 mV at ff 125 °C, where band 7 reaches 1.50 GHz at 0.361 V.

Power at 3.0 GHz, tt, in the band that reaches 3.0 GHz nearest mid-window (band 1, VCTRL = 0.399 V), interpolated between the bench's points: the ring draws 0.26 mW from VREG. The regulator's dropout and the buffer are not included in that figure.

## Interface

| item | value |
|---|---|
| ring current from VREG | 0.19 to 1.20 mA over every band, VCTRL point and corner run |
| VREG error against VCTRL in this bench | within 4.8 mV at every point run |
| Kvco near 3.0 GHz, tt | 15.5 GHz/V (band 0), 13.8 GHz/V (band 1) |
| start-up | each bench run starts with stage 1's `p1` kicked to 0 V; during design, a start with both outputs of stage 1 at 0 V (no differential kick) oscillated in band 0 at tt 25 °C and at ss and ff at both temperature ends |

The loop budget started from 8 GHz/V. The measured gain at 3.0 GHz, in the band that reaches it nearest mid-window, is 9.8 to 19.2 GHz/V over the seven points run, up to 2.4 times that figure, which the loop-gain calibration must absorb through the pump code.

## Not run

No phase-noise or jitter estimate, mismatch run or doubled-wire-load run has been made for the ring yet. The bench loads `clkdiv` with a transistor copy of the divider's clock input rather than the divider itself, because with the divider in the deck the operating point did not converge (the AC-coupled buffer holds `clkdiv` near mid-supply at dc).
