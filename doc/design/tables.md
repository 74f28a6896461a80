# Sizing tables

Every block is sized from two tables per corner that are swept from the kit's BSIM-CMG models in ngspice 45: a gm/ID table of single devices and a delay table of loaded inverters against their rail. `make tables` (`python3 -m tables.sweep`) writes `tables/gmid_<corner>.csv` and `tables/delay_<corner>.csv` for tt (0.70 V, 25 °C), ss (0.665 V, 125 °C) and ff (0.735 V, -40 °C), with the models and temperature of `coctile.ngspice.header`. Every figure comes from the schematic (transistor simulation, pre-layout). One ngspice run covers one table, one corner and one flavour, so the full sweep is 18 runs, at most two at a time, and takes about two minutes on two cores.

## gm/ID table

Each device (`nmos_` and `pmos_` lvt, slvt and rvt) is swept at 1, 2, 4 and 8 fins, 21 and 42 nm length and |VDS| = 0.1, 0.2 and 0.35 V, with |VGS| from 0.05 to 0.70 V in 10 mV steps. The NMOS source and body are at ground. The PMOS source and body are at the corner's `vdd`, and the table holds magnitudes. The current is the model's channel current (operating-point variable `ids`), so gate and junction leakage are not in it. gm and gds are central differences of that current over ±2 mV of VGS and VDS from four extra copies of each device in the same .dc run. For nfin = 2, 21 nm and |VGS| = |VDS| = 0.35 V the run compares both with the model's own operating-point gm and gds and fails beyond 2%. They agree to better than 0.01%.

| column | unit | meaning |
|---|---|---|
| `device` | | model name, for example `pmos_lvt` |
| `nfin`, `l_nm` | 1, nm | fins and drawn length |
| `vds_v`, `vgs_v` | V | magnitudes of the drain and gate voltage from the source |
| `id_a` | A | channel current magnitude |
| `gm_s`, `gds_s` | S | transconductance and output conductance |
| `gm_id` | 1/V | gm / ID |
| `id_per_fin_a` | A | ID / nfin |

## Delay table

The stage under test is an inverter of equal N and P fins (1, 2 or 4) of one flavour. A PWL source with 20 ps edges drives a same-size inverter, which drives the stage. The stage's output is loaded by an identical inverter, which is in turn loaded by another, so the load sees a real Miller swing. Every net between the inverters carries `{cwire}` (0.15 fF). All four inverters run from the rail under test, 0.32 to 0.46 V in 20 mV steps and 0.70 V. The input toggles at 500 MHz, and delays, transition times and current are taken over one full cycle that starts half a cycle after the first edge.

| column | unit | meaning |
|---|---|---|
| `device` | | flavour of both transistors: `lvt`, `slvt` or `rvt` |
| `nfin` | 1 | fins of each transistor |
| `rail_v` | V | rail of the chain |
| `load_ff` | fF | wire load on the output, beside the input of the identical inverter |
| `tpd_ps` | ps | mean of the rising and falling 50% delays from the stage's input to its output |
| `tr_ps`, `tf_ps` | ps | 20-80% rise and fall times of the output |
| `current_ua` | µA | mean current of the stage's own rail over one 500 MHz cycle, switching and leakage together |

The switching part of `current_ua` scales with the toggle rate, so a stage at 3 GHz draws about six times the switching current of the table.

## Reading the tables

Each file starts with one comment line and a header row. With the `csv` module, skip the lines that start with `#` before `csv.DictReader`. Note that `numpy.genfromtxt` with `names=True` takes a leading comment line as the header, so it needs `skip_header=1` (with `delimiter=","`, `dtype=None` and `encoding=None`). In Python, `coctile.tables.gmid(corner, device, nfin, l_nm, vds)` returns the arrays `vgs`, `id`, `gm`, `gds`, `gm_id` and `id_per_fin` of one sweep, sorted by |VGS|. `coctile.tables.delay(corner, device, nfin, rail)` returns one row. Between two rails of the 20 mV sweep it interpolates linearly, and it raises for any rail outside the sweep, including rails between 0.46 and 0.70 V. Both raise on a missing file, a wrong header or a garbled row.

## Key figures

Devices at nfin = 2, |VGS| = |VDS| = 0.35 V, from `make tables` (schematic, each corner at its own temperature):

| device | L (nm) | ID per fin, tt (µA) | gm/ID, tt (1/V) | gds/ID, tt (1/V) | ID per fin, ss (µA) | gm/ID, ss | ID per fin, ff (µA) | gm/ID, ff |
|---|---|---|---|---|---|---|---|---|
| nmos_lvt | 21 | 5.80 | 12.9 | 0.35 | 5.23 | 10.4 | 6.91 | 15.0 |
| nmos_lvt | 42 | 3.72 | 14.5 | 0.28 | 3.37 | 11.6 | 4.49 | 17.1 |
| nmos_slvt | 21 | 11.18 | 8.3 | 0.35 | 9.11 | 7.2 | 14.35 | 9.1 |
| nmos_slvt | 42 | 7.93 | 9.5 | 0.31 | 6.36 | 8.1 | 10.50 | 10.5 |
| nmos_rvt | 21 | 1.77 | 22.0 | 0.41 | 2.08 | 15.8 | 1.63 | 28.6 |
| nmos_rvt | 42 | 1.00 | 23.7 | 0.27 | 1.22 | 17.0 | 0.90 | 31.0 |
| pmos_lvt | 21 | 4.12 | 12.7 | 0.55 | 4.38 | 8.6 | 3.94 | 17.3 |
| pmos_lvt | 42 | 2.36 | 13.6 | 0.31 | 2.59 | 9.1 | 2.19 | 19.0 |
| pmos_slvt | 21 | 8.04 | 8.9 | 0.63 | 7.10 | 6.5 | 9.34 | 11.2 |
| pmos_slvt | 42 | 4.88 | 9.7 | 0.42 | 4.34 | 7.0 | 5.73 | 12.6 |
| pmos_rvt | 21 | 1.59 | 18.4 | 0.57 | 2.29 | 11.4 | 1.04 | 27.6 |
| pmos_rvt | 42 | 0.86 | 19.5 | 0.25 | 1.31 | 12.0 | 0.52 | 29.8 |

Inverter delay `tpd_ps` at nfin = 2, from the same run:

| flavour | tt 0.32 V | tt 0.40 V | tt 0.46 V | ss 0.32 V | ss 0.40 V | ss 0.46 V | ff 0.32 V | ff 0.40 V | ff 0.46 V |
|---|---|---|---|---|---|---|---|---|---|
| lvt | 20.7 | 9.7 | 6.9 | 17.7 | 10.6 | 8.1 | 23.8 | 8.6 | 5.8 |
| slvt | 9.4 | 6.1 | 5.1 | 9.7 | 7.1 | 6.0 | 8.8 | 5.2 | 4.3 |
| rvt | 74.4 | 20.6 | 11.8 | 43.5 | 19.3 | 13.0 | 140.0 | 21.1 | 10.3 |

At 0.40 V and tt the nfin = 2 stage draws 0.086 µA (lvt), 0.092 µA (slvt) and 0.082 µA (rvt) at 500 MHz.

Near threshold the temperature dependence reverses. Below about 0.40 V the ff corner at -40 °C is the slow one for lvt and rvt, and the ss corner at 125 °C is the fast one for rvt (for example rvt at 0.32 V: 140 ps at ff and 43.5 ps at ss). A circuit on the 0.32 to 0.46 V control window must therefore be checked at both ends, never only at the corner that is fast at full supply.

## Not covered

The tables hold no mismatch, noise or capacitance data and no device at other lengths or above 8 fins. The delay table has one load (an identical inverter and the wire) and no rail between 0.46 and 0.70 V.
