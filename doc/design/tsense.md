# Temperature sensor

The temperature sensor gives the logic a reading that it converts through the comparator and the SAR, in a slot of its own while the loop is locked, to correct every table entry's DAC code for temperature. A weak-inversion core puts a voltage in proportion to absolute temperature across a resistor, and a copy of its current flows into a divider hung from the reference input `vref`, so the output is

reading = vref · Rbottom / (Rtop + Rbottom) + (Rtop ‖ Rbottom) / Rcore · 2 · n · (kT/q) · ln 32

Every resistor scales with `{rscale}`, so the reading does not move with their spread, and n is 1.01 at every corner, so the slope barely moves between them. A transmission-gate select in front of the comparator's plus input puts the sensor there while `sense` is high and VCTRL while it is low. The block sits in the analog top between VCTRL and the comparator (`blocks/coctile.sp`), and its enable is the logic's `dac_en`.

## Ports

| port | direction | function |
|---|---|---|
| `vctrl` | in | the loop filter's VCTRL node, which the select passes while `sense` is low |
| `sense` | in | full-supply logic from the logic, high during a temperature read; high puts the sensor on `out` |
| `en` | in | the logic's `dac_en`: high from the wake through lock and calibration, low in standby and off |
| `vref` | in | 0.500 V reference, the DAC's; 0.24 to 0.45 µA while `en` is high |
| `out` | out | to the comparator's `inp`: the sensor while `sense` is high, VCTRL while it is low |
| `vdd`, `vss` | supply | 0.70 V ±5%, ground |

With `en` low the sources, the core, the amplifier and the divider are off, and the sensor's node falls to ground through the divider's bottom resistor. The sources' 640 fins still leak with their gates at `vdd`: 0.24 µW in the standby power run at tt (below).

## Circuit

The core is a pair of SRAM NMOS diodes: the unit diode (32 fins) carries 0.6 µA and the wide diode (512 fins) 0.3 µA through `Rcore` (300 kΩ), a current density ratio of 32. An amplifier holds the tops of the two branches equal, so the difference of the two gate voltages, n·(kT/q)·ln 32 = 90 mV at 25 °C, stands across `Rcore`, and the branch current is in proportion to absolute temperature. The diodes are SRAM devices because their gate voltage of 0.25 to 0.35 V leaves the wide diode's drain several thermal voltages of headroom; with RVT diodes it sat at 0.1 V at 125 °C, where the drain took 6% off the PTAT voltage (the note on the PTAT voltage at 125 °C).

The three PMOS sources (unit 256 fins, wide 128, output 256) share one gate and 70 mV of degeneration each, which cuts their threshold offsets' share of the copy by 3.7. The amplifier holds the unit and wide sources' drains at one voltage, so the 2:1 ratio holds over the supply, and lift resistors (`Runit_lift`, `Rwide_lift`, four thirds of `Rcore` for the wide branch) put both drains at 0.43 V at 25 °C, near the sensor's level, where the output source's drain sits, so the copy sees little drain-voltage difference as the temperature moves. The output source puts twice the wide branch's current into `Rtop` (669 kΩ to `vref`) and `Rbottom` (494 kΩ), which take 0.425 of `vref` and 284 kΩ, for 0.53 mV/K. `Cdecoupling` (1 pF) holds the sensor through the comparator's charge and kickback, and sets the start-up at about eight time constants of 0.3 µs.

The amplifier is an SLVT NMOS pair of 64 fins each, in weak inversion at 1.2 nA a fin, with PMOS mirror loads at the sources' density and degeneration, so its output sits at the sources' gate voltage at every temperature and supply and needs no input offset to drive them. Its tail is a 1:1 mirror of 0.15 µA from the switched `vref` through 1.3 MΩ, so the amplifier runs from `en` alone. `Rkick` (20 MΩ from the switched `vref`) puts 10 nA into the unit diode, which lifts the unit branch above the wide one in the zero-current state, so the amplifier pulls the sources' gate down until the core runs; the kick adds 0.5% to the PTAT voltage at every temperature. `Ccompensation` (200 fF) on the sources' gate is the loop's dominant pole. An earlier start-up, a NOR of a sensed copy of the core's current that pulled the gate down through a one-fin device, and a tail mirrored from the unit diode left the operating point at −40 °C to gmin and source stepping, which failed (the note on the sensor's operating point at −40 °C).

The select is two one-fin SRAM transmission gates, 18 to 58 kΩ on against the comparator's few femtofarads. Off, with both gates' channels inside the window and their gates beyond them, each leaks picoamperes.

## Schematic

```
 vdd ──┬───────────────┬───────────────┬────────────────┬──────────────┐
      117k            233k            117k            933k           933k
 unit_source     wide_source     output_source        │              │
  ┌───┴──┐        ┌───┴──┐        ┌───┴──┐        ┌───┴──┐       ┌───┴──┐
  │P 256 │◄──gate─┤P 128 │◄──gate─┤P 256 │        │P 32  │◄──────┤P 32  │   mirror_gate = amplifier
  └───┬──┘        └───┬──┘        └───┬──┘        └─┬─┬──┘ diode └───┬──┘   output, 200 fF to vdd
     200k            400k             │ sensor      │ └───────────────│──── load_diode
      │ unit          │ wide          ├──── Rtop 669k ── vref (switched by en)
      │      ┌── + ───┘               ├──── Rbottom 494k ── vss
      │      │   amplifier: slvt pair 64 + 64, tail 0.15 uA from vref
      ├── − ─┘                        ├──── 1 pF ── vss
      │              300k             │
  ┌───┴──┐        ┌───┴──┐            │          sense high        ┌──────┐
  │N 32  │        │N 512 │            └────────────o/o───── out ──►│ cmp  │ inp
  │ sram │        │ sram │           vctrl ───────o/o─────┘        └──────┘
  └───┬──┘        └───┬──┘                        sense low
     vss             vss        20 MΩ from the switched vref into unit: the start-up
```

## Sizing

Sizes come from the gm/ID tables swept from the kit's models (tables/gmid_tt.csv, tables/gmid_ss.csv and tables/gmid_ff.csv) where they hold the device. The tables hold no SRAM device; the SRAM diodes' gate voltages are from operating points of the block. Currents are those at tt 25 °C.

| device | model | nfin | l | current | reason |
|---|---|---|---|---|---|
| `Nunit` | nmos_sram | 32 | 21n | 0.6 µA | unit diode, 19 nA a fin, weak inversion; the largest offset share |
| `Nwide` | nmos_sram | 512 | 21n | 0.3 µA | sixteen times the unit at half its current, 0.6 nA a fin |
| `Rcore` | ideal | | | 0.3 µA | 300 kΩ × `rscale`, 90 mV at 25 °C |
| `Nunit_source`, `Nwide_source`, `Noutput` | pmos_rvt | 256, 128, 256 | 84n | 0.6, 0.3, 0.6 µA | 2.3 nA a fin, gm/ID 37.5 (weak inversion); 70 mV of degeneration in 117, 233 and 117 kΩ × `rscale` |
| `Runit_lift`, `Rwide_lift` | ideal | | | | 200 and 400 kΩ × `rscale`, the drains at 0.43 V |
| `Npair_unit`, `Npair_wide` | nmos_slvt | 64 | 21n | 75 nA | 1.2 nA a fin, gm/ID 38; 2.7 mV of offset across the pair |
| `Nload_diode`, `Nload_mirror` | pmos_rvt | 32 | 84n | 75 nA | the sources' density and degeneration, 933 kΩ × `rscale` |
| `Ntail_bias`, `Ntail` | nmos_sram | 4 | 21n | 0.15 µA | tail mirror, 1.3 MΩ × `rscale` from the switched `vref` |
| `Rkick` | ideal | | | 10 nA | 20 MΩ × `rscale`, the start-up |
| `Rtop`, `Rbottom` | ideal | | | | 669 and 494 kΩ × `rscale`: 0.425 of `vref`, 284 kΩ |
| `Cdecoupling`, `Ccompensation` | ideal | | | | 1 pF and 200 fF × `cscale` |
| `Nreference_switch` | pmos_slvt | 8 | 21n | 0.9 µA | cuts every path from `vref` while `en` is low; body at `vref` |
| select | nmos_sram, pmos_sram | 1 each | 21n | | 18 to 58 kΩ on; picoamperes off |
| standby pulls, inverters | sram, lvt | 1 | 21n | | the gate pull-up is SRAM, since an LVT one's leakage at 125 °C moved the amplifier's input by 1.4 mV |

## Bench

`make tsense-bench` (`python3 -m benches.tsense`) runs the operating-point deck `benches/tsense.sp` and the start-up deck `benches/tsense_startup.sp` with each corner's header, and prints its figures as `name = value` lines. The operating-point deck reads the output with `sense` high, then with `sense` low reads the current that the select puts into a source holding VCTRL. `benches.tsense.reading(point, vdd=None)` gives the output as a continuous DAC code, (v − tap(0)) / ((tap(63) − tap(0)) / 63) from `benches.dac.tap`, from one operating point in `coctile.ngspice.runs("tsense")`, and raises `coctile.ngspice.SimulationError` on a run that fails or prints no number; the deck's `supply` scales the point's `vdd`. The bench reads the output at both temperature ends of every corner and at tt 25 °C, each at the corner's supply and at 0.665 and 0.735 V; the leak at both ends of every corner with VCTRL at 0.32 and 0.46 V; the reading's move from −40 to 125 °C on six fixed seeds at tt, each a copy of the block with `delvtrand` drawn on every device at 15 mV / √nfin (`coctile.mismatch.mismatched`, the mismatch bench's draw); and the start-up at every corner's ends, the time from `en`'s edge after which the output stays within 0.1 code of its settled value (the mean of the run's last 0.5 µs). The start-up runs use trap integration at a 2 ns largest step.

`make tsense-read` (`python3 -m benches.tsense --read --corner C`) runs `benches/tsense_read.sp` by hand: the sensor and the comparator as the top wires them, VCTRL on the filter with its integrating node held at the window end away from the reading, the tap through 80 kΩ and 40 fF at a code below and a code above the reading in turn, `sense` rising 8 ns before the first evaluation, and the comparator clocked high for 2 ns every 8 ns, a decision every two reference cycles, six decisions with `swap` low and six with it high.

## Results

All figures are from the schematic (ngspice 45, ASAP7 BSIM-CMG, ideal R and C scaled by the corner, `cwire` on every local net). The bench's run is `make tsense-bench` by hand, 13.8 s of wall time and 0.24 CPU minutes (13.1 ngspice CPU seconds), beside other work on the machine.

### Reading

| point | at the corner's supply (code) | at 0.665 V | at 0.735 V |
|---|---|---|---|
| tt −40 °C | 11.873 | 11.884 | 11.864 |
| tt 25 °C | 27.934 | 27.936 | 27.932 |
| tt 125 °C | 51.205 | 50.995 | 51.315 |
| ss −40 °C | 11.902 | 11.902 | 11.895 |
| ss 125 °C | 51.196 | 51.196 | 51.512 |
| ff −40 °C | 11.798 | 11.827 | 11.798 |
| ff 125 °C | 51.095 | 50.780 | 51.095 |

| figure | tt | ss | ff | target |
|---|---|---|---|---|
| move from −40 to 125 °C (codes) | 39.331 | 39.294 | 39.298 | 37 or more |
| slope (codes/K) | 0.2384 | 0.2381 | 0.2382 | 0.225 or more |
| slope (mV/K) | 0.5297 | 0.5292 | 0.5293 | 0.5 or more |
| resolution, one code over the slope (K) | 4.195 | 4.199 | 4.199 | |

The slope spreads by 0.095% between the corners. Every reading lies between codes 11.80 and 51.51, inside codes 3 to 60 (`window_ok` = 1). The supply moves the reading by at most 0.320 code between 0.665 and 0.735 V (tt 125 °C). The block draws at most 3.09 µA from the supply and `vref` together (ff 125 °C, 0.735 V).

### Leak, mismatch and start-up

| figure | value | where |
|---|---|---|
| the off select gate's leak onto VCTRL, largest | −2.39 pA (out of VCTRL) | ff 125 °C, VCTRL at 0.46 V |
| move from −40 to 125 °C over six seeds at tt | 38.24 to 40.37 codes (nominal 39.33), sigma 2.25% | seeds 1 to 6 |
| reading at −40 °C over the seeds | 4.03 to 17.44 codes | |
| reading at 125 °C over the seeds | 42.34 to 55.81 codes | |
| start-up from `en`, slowest | 3.57 µs | ss −40 °C (ss 125 °C 3.19, tt 2.23 to 2.46, ff 1.44 to 1.58) |
| settled reading against the operating point | within 0.001 code at every corner end | |
| one `reading` call | 0.15 CPU seconds, one operating point | tt −40 °C |

The 50 nA that moves the static phase error by 11 ps is four orders above the leak. The seeds move the level of the reading by far more than its slope: a device share run at tt 25 °C (each device alone at +1σ, a study script, not kept) gave 3.85 codes of sigma, 2.26 of it from the unit diode and 1.63 from each of the amplifier's pair, and 32-fin pairs with 16-fin and 256-fin diodes gave 9.95 codes over the same six seeds (the note on mismatch and the reading's level). The logic uses the reading's move alone, so the level only has to stay inside the SAR's codes 0 to 63; the six seeds keep it inside codes 3 to 60.

### Read through the comparator (by hand)

| figure | tt 25 °C | ss 125 °C |
|---|---|---|
| reading (code) | 27.934 | 51.196 |
| taps (codes) and VCTRL | 27 and 29, VCTRL at 0.46 V | 50 and 52, VCTRL at 0.32 V |
| largest input error over the twelve evaluations, 5 ps before each clock edge | +0.061 code | −0.104 code |
| sensor at the end against the operating point | −0.003 code | −0.091 code |
| decisions right | 12 of 12 | 12 of 12 |
| CPU seconds | 29.8 | 32.6 |

The input error is the charge that the comparator's input brings from VCTRL when the select moves, 80 mV away at tt and 131 mV at ss, less what the sensor's 0.3 µs time constant has taken back by each evaluation. Between two evaluations the comparator's kickback moved the input by at most 0.003 code; the toggle of `swap` moved it by −0.057 code at tt and −0.038 at ss. The first run at tt put the taps at codes 27 and 28, 0.07 code above the reading, and toggled `swap` 2 ns before the seventh evaluation: it gave 10 of 12, the miss at code 28 for its margin of 0.15 mV and the first swapped decision. The deck now puts the taps a code either side of the reading and toggles `swap` in the reset phase after the sixth decision, 5.5 ns before the seventh; the cause of the first swapped miss was not traced.

### In the decks that hold it

The select is in the analog top and in the lock-point, standby-entry, standby-power, wake, held-node and DAC supply decks, and in the DAC bench's transient deck, with `sense` low and `en` as `dac_en` there; the standby-power deck gives the sensor its own supply source. Each run was one at a time by hand, the lock point beside the standby run for part of it, on a machine that other work shared.

| run | before | after |
|---|---|---|
| `make lock-point` at tt (schematic) | `lock_point_ps` = 2.762, halving move 0.072 ps, 157.1 ngspice CPU seconds (47.0, 51.2, 58.9) | 2.789 ps, halving move 0.012 ps, 211.9 CPU seconds (66.4, 73.8, 71.7) |
| `python3 -m benches.standby --corner tt` (schematic) | `decisions_ok`, `capture_ok` and `order_ok` 1, captured code 35, `power_uw` = 65.315, 2.83 CPU minutes (entry run 140.0 CPU seconds for 11,783 points) | the same decisions, code and order, `power_uw` = 65.554 with `power_tsense_uw` = 0.240, 4.29 CPU minutes (entry run 222.4 CPU seconds for 11,732 points) |
| held nodes over 100 µs, ff −40 °C (`python3 -m benches.wake --corner ff --temp -40 --held --supply 1`) | −1.368 mV, comparator −0.117 nA | −1.380 mV, comparator and select −0.121 nA |
| held nodes over 100 µs, ss 125 °C (the same at ss 125 °C) | +236.86 mV, comparator −28.53 nA | +238.31 mV, comparator and select −28.53 nA |

The lock point's and the standby entry's runs took the same points within 2%, so their 35% and 59% more CPU are the sensor's devices and the machine's load, which moves a run's CPU by up to a third on this machine; the machine carried other work through both. A supply switch that cut the sources' standby leakage stopped the start-up run at ss −40 °C at `en`'s edge and was not kept (the note on the sensor's standby power). Short runs of the lock-point deck (its operating point and 30 ps) at tt, ss and ff, of the standby-entry deck (0.5 ns) at ss and ff, and of the analog top's loop deck (2 ns, 1317 points, 45 CPU seconds) at tt ran through with the sensor; the analog top starts it from zero (`uic`), so it is still starting through a ten-cycle run.

## What was not run

The loop bench was not run whole, and neither were the model, ring or mismatch benches. The DAC's supply, review and hold runs, whose decks now hold the select, were not run again. `benches/dac_idle.sp` puts VCTRL on the comparator's minus input and was left without the select. The core's loop was checked for stability by the start-up runs and the operating points alone, not by an ac loop gain. The level's spread over the seeds was taken at tt only. The kickback was taken at the comparator's nominal devices, and the read at tt and ss only.
