# Drift rule

Each table entry's DAC code follows the temperature by a rule that the logic computes from two references, the code the entry was calibrated or written with and the temperature reading at that moment. At every move of the reading the entry's corrected code is computed afresh from those references and rounded once, so nothing accumulates over hops, standby or aborted walks. The reading comes from the temperature sensor (`doc/design/tsense.md`) through the comparator and the SAR, and it does not depend on which ratio runs.

## Why the level moves

The ring's rail sits near the devices' zero-temperature-coefficient point, so a band's frequency at a fixed code changes little with temperature, but the change has a sign and a size that depend on where on the band the code lies. In the ring's curves at every corner, the code that holds a band at a fixed frequency moves between −40 and 125 °C by g · (c − cz), with g from 0.65 to 1.09 and a zero cz from code 4 to 30 that both follow the band and the process. The slow bands move least, and the same band at the same code moves by about half as much at ss as at ff. A fixed share per band and code therefore presets another process several codes off, and one ratio's drift added to every entry presets others up to 16 codes off.

At a fixed ratio the frequency is fixed, so the move depends on the entry's code, its band (which tells the process: at the same ratio and code a slower process holds a faster band) and the temperature at the reference. The rule takes those three.

## The rule

For the entry of ratio N with band b, reference code c and reference reading q, and the present reading r, d = r − q and

corrected = c + d · (s1 + s2 · d), rounded once,

s1 = A1(N) + B1(N) · c + H1(N) · b + K1(N) · (q − 32),
s2 = A2(N) + B2(N) · c + H2(N) · b.

s1 and s2 are computed once, when the reference is set, and kept with it. The logic's arithmetic is fixed point, and `coctile/driftrule.py` is its reference, bit for bit:

| quantity | format |
|---|---|
| A1, B1, H1, K1 | signed, Q16 |
| A2, B2, H2 | signed, Q20 |
| s1 | rounded to Q11, held to 13 signed bits |
| s2 | rounded to Q15, held to 9 signed bits |
| corrected | c + (((s1 · 2⁴ + s2 · d) · d + 2¹⁴) >> 15), held to codes 0 to 63 |

An entry whose corrected code lies outside codes 6 to 58 is marked stale. The 49 constants are fitted by least squares per ratio to the moves of every band whose level lies inside the aim window (codes 14 to 49) at a reference point, between every two points of a corner. `benches/slopes.py` writes them to `tables/drift_rule.csv` and to the logic's constant table `rtl/drift_rule.sv`, both generated. The levels come from `tables/drift_levels.csv`, which the same script writes from the ring's frequency at DAC codes 6, 19, 32, 45 and 58 of every band (the ring bench's deck, each band the cubic through its five runs) and the sensor's reading, at tt −40, 25 and 125 °C, ss −40 and 125 °C and ff −40 and 125 °C (`make slope-levels`, schematic, about 8 CPU minutes). `make slope-rule` refits and prints the table below from the committed levels.

## Candidates

Each figure is the worst preset error, the corrected code less the level there, over every entry as the calibration takes it at one point of a corner and moved to each other point of that corner. The reference code is the SAR's capture of the level, which truncates, and both readings are the SAR's truncated codes of the sensor under ±0.3 code of dither. Model of the logic's arithmetic on the schematic ring's curves and the schematic sensor's readings (`make slope-rule`).

| rule | tt | ss | ff |
|---|---|---|---|
| one ratio's captured drift added to every entry (the logic before) | 12.28 | 15.06 | 16.46 |
| one slope set per band and code, d · (a + b · c), for every process | 7.46 | 8.06 | 2.83 |
| a slope set per band and code for each process, the process known | 5.28 | 4.06 | 2.83 |
| per ratio, on code, band and reference reading, second order in d (chosen) | 1.74 | 2.17 | 1.90 |

With every band that holds the ratio inside the aim window standing for an entry, as a software write may, the chosen rule gives 2.29, 2.60 and 2.07 codes and the others 5 to 21. The first-order rules miss because the move is not linear in the reading: the distance of the level from cz grows by the same factor over the range, so an entry referred at the cold end moves faster per kelvin than one referred at the hot end. The fit of the chosen rule alone, on continuous codes, holds every entry within 0.6 code; the rest of the 2.2 is the capture's truncation of the reference (up to one code low), the rounding of the corrected code and the dither.

A preset error of one code costs about 27 ns of relock at a same-ratio wake and up to 130 ns where the pump code was carried from the other end (`doc/notes/model-wake-preset-truncation.md`). The wake's tolerance in codes is not printed yet, so the rule is held to its worst error above.

## Sensor readings

| point | reading (codes) |
|---|---|
| tt −40 °C | 11.87 |
| tt 25 °C | 27.93 |
| tt 125 °C | 51.20 |
| ss −40 °C | 11.90 |
| ss 125 °C | 51.20 |
| ff −40 °C | 11.80 |
| ff 125 °C | 51.10 |

The reading moves 39.3 to 39.4 codes across the range at every corner, 0.24 code a kelvin, so one code of the reading is about 4.2 K, and the largest move of an entry that stays inside codes 6 to 58, 17.2 codes at tt N = 11, is 0.44 code a code of the reading, under half a code. Schematic, `benches.tsense.reading` at each corner's own supply, through `make slope-levels`.

## Not covered

The levels are those of the three process corners. A process between them takes its constants from the same fit, which was not checked at a point of its own. The supply's move of the level between capture and wake is the wake's, not the rule's. The reading at tt 25 °C lies 0.57 code above the line between the ends. The rule is fitted in codes of the reading with that point in it, but only tt has a point between the ends.
