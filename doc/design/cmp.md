# Comparator

The comparator is a StrongARM latch with an NMOS SLVT input pair, driven by a static preamplifier and followed by an SR latch of two NOR gates. Four transmission gates in front of the preamplifier exchange the inputs when `swap` is high, so the SAR can convert twice and average the two results to cancel the offset. Clock high evaluates and clock low resets every latch node to the supply. The SR latch holds the decision through the reset phase until the next evaluation. The preamplifier takes the latch's kickback off the swap gates and the DAC tap, and holds the latch's inputs at one common mode whatever the inputs are.

| port | direction | function |
|---|---|---|
| `inp`, `inn` | in | inputs, 0.32 to 0.46 V (VCTRL and the DAC `tap`) |
| `clk` | in | full-supply clock; high = evaluate, low = reset |
| `swap` | in | full-supply logic; low = `inp` to the plus side, high = `inn` to the plus side |
| `outp`, `outn` | out | full-supply decision, held through reset |
| `vdd`, `vss` | supply | 0.70 V ±5%, ground |

With `swap` low, `outp` high means `inp` > `inn`. With `swap` high, `outp` high means `inn` > `inp`. `outn` is the complement of `outp` once the first evaluation has completed.

## Circuit and sizing

Sizes come from the gm/ID tables swept from the kit's models (tables/gmid_tt.csv, tables/gmid_ss.csv and tables/gmid_ff.csv).

| part | devices | reason |
|---|---|---|
| swap gates | `slvt` transmission gates, 8 fins each | their mismatch does not change sign with swap, and what the kickback sends through them stays after cancellation; eight fins halve its sigma and give about 1 kΩ a gate against 4 kΩ for two (0.1 V across at 0.39 V) |
| preamplifier pair | `nmos_slvt` 2 × 8 fins | 0.18 µA a fin, gm/ID 34 at tt: weak inversion, so its offset is the threshold mismatch at any input level; 7.5 mV of sigma across the pair |
| preamplifier loads | `pmos_slvt` diodes, 1 fin, l = 42 nm | 0.26 V source-gate voltage and gm/ID 16 to 17 at 1.45 µA, a gain near 2.0; SLVT puts the outputs at 0.45 V at tt (0.39 to 0.51 V over the corners), so the pair keeps 0.2 V across it and its gain does not move with the input level (`doc/notes/cmp-preamplifier-headroom.md`) |
| preamplifier bias | 150 kΩ `{rscale}` into an `nmos_lvt` diode of 2 fins, mirrored 1:1 into the tail | 2.9 µA at tt, (vdd − 0.27 V) over 150 kΩ; the block has no bias pin; 0.15 V across the tail at 0.32 V input, ff −40 °C |
| latch input pair | `nmos_slvt` 2 × 4 fins, on the preamplifier's outputs | 20 µA a fin at 0.45 V on the gate at tt; four fins keep the kickback on the preamplifier small |
| tail | `nmos_lvt` 4 fins, gate on `clk` | evaluation switch |
| regenerative pairs | `nmos_lvt` and `pmos_lvt`, 4 fins each | |
| reset | `pmos_lvt` 2 fins on both latch nodes and both pair drains | clearing the pair drains removes memory between decisions |
| latch node inverters | `lvt` 2 fins | each latch node sees the same gate load whatever the SR latch holds |
| SR latch | two NOR gates, PMOS 4 fins in series, NMOS 2 fins | |

The currents, voltages and gm/ID above are from the tables at tt; the preamplifier's gain and its output and tail voltages at the corners are from an operating point of the block alone at inputs of 0.32, 0.39 and 0.46 V (not kept as a bench; figures in the note). The raw offset before cancellation, ±1 to ±11 mV over the mismatch bench's seeds and ±2 to ±30 mV over its old draws, is accepted because the two swapped conversions remove it. For the old draws' seed 4 (±30 mV) the latch's devices give about two thirds of it over the preamplifier's gain of 2: without their offsets the thresholds fell to ±11 mV.

The swap gates were two fins until the mismatch bench showed that their offset survives the swap (`doc/notes/mismatch-comparator-swap-gates.md`, `doc/notes/cmp-swap-kickback.md`). Eight-fin gates alone brought the six seeds to 0.50 mV at 3σ in the bench's comparator deck but added a wrong decision at tt; the preamplifier removed the wrong decisions. Its first loads were `pmos_lvt`, which held the outputs at 0.385 V and left the input pair 0.14 V; the latch's offset referred to the input then moved with the common mode, which differs between the two conversions by the raw offset, and a seed with ±30 mV kept 1.33 mV after the swap (`doc/notes/cmp-preamplifier-headroom.md`).

The first version drove the SR latch (two NAND gates) directly from the latch nodes. The NAND input that was held in strong inversion by the latch's previous state loaded its latch node more than the other, which gave a hysteresis of more than 1 mV toward the previous decision. The latch nodes now drive inverters, and the SR latch is built of NOR gates.

## Results

Every figure below comes from the schematic (transistor simulation in ngspice). `inp` is driven through 2.5 kΩ with 1.1 pF (the filter's VCTRL node) and `inn` through 80 kΩ with 40 fF (the DAC tap with its hold capacitor). Clock and swap come through kit inverters (`INVx2_ASAP7_75t_R`), and each output drives a kit inverter (`INVx1_ASAP7_75t_R`). CPU minutes are the run's user and system time.

### Decisions, delay and power

`make cmp-decisions` (`python3 -m benches.cmp`) runs four cycles at 250 MHz for each common mode (0.32, 0.39 and 0.46 V) with inputs of +0.5, −0.5, +1 and −1 mV, and toggles `swap` in every reset phase, so cycles 0 and 2 convert straight and cycles 1 and 3 swapped. A decision is read 0.2 ns before each falling clock edge, and one that has not resolved to within 20% of the rails fails the run. Delay is from the clock's rising crossing of vdd/2 to the crossing of vdd/2 by `outp`, on every cycle where the decision changed. Power is the block's own supply current times vdd, the worst of the three common modes; the clock and swap drivers are outside the block. Each corner was run on its own (`python3 -m benches.cmp --corner C`).

| corner | decisions right | delay (ps) | supply (µA) | power (µW) | limit (µW) | CPU minutes |
|---|---|---|---|---|---|---|
| tt 0.70 V 25 °C | 48 of 48 | 35.8 to 48.5 | 6.58 | 4.61 | 50 | 2.76 |
| ss 0.665 V 125 °C | 48 of 48 | 48.9 to 68.0 | 5.62 | 3.74 | 50 | 1.12 |
| ff 0.735 V −40 °C | run failed: time step too small at `inp` of the first comparator, 2.03 ns | | | | 50 | 0.17 |

Most of the power is the preamplifier's static current, which flows whether or not the clock runs, also in standby: with the clock held low the block draws 5.66 µA at tt (3.96 µW), 4.74 µA at ss 125 °C, 7.32 µA at ff −40 °C and 8.46 µA at ff 125 °C (6.2 µW, 2.1% of the 0.3 mW standby budget; a 4 ns transient of the block alone with its SR latch started from an initial condition, not kept). It is not gated: the block has no enable, and the SAR's clock is low between conversions as well as in standby, so a preamplifier gated by the clock would start only as the evaluation starts. An enable pin driven from the logic's `dac_en`, which is low in standby and whose tap the comparator compares against, would take it off, but needs the top level and the logic to route it. Every decision resolved within 68 ps of the clock edge (ss), far inside the 2 ns evaluation half of a 4 ns reference cycle. With the preamplifier's LVT loads the same runs gave 48 of 48 at tt and ss, 40.5 to 54.1 ps and 4.60 µW at tt (2.42 CPU minutes) and 53.7 to 76.8 ps and 3.75 µW at ss (1.42); the SLVT loads put 0.45 V in place of 0.39 V on the latch's input pair, which makes it faster. With the block as it was before the preamplifier (two-fin swap gates), the same run at tt gave 46 of 48, both misses the −0.5 mV input with `swap` low in the first cycle at 0.32 and 0.39 V, 33.2 to 57.1 ps and 0.55 µW (3.25 CPU minutes), and the ff run stopped at the same time and node.

### Offset and its cancellation (tt)

`make cmp-offset` (`python3 -m benches.cmp --corner tt --offset`) finds the input threshold (inp − inn at 0.39 V) of the nominal comparator and of three seeded copies, with `swap` low and high. Each seed sets `delvtrand` on every device from a normal draw with sigma 15 mV / √nfin (NumPy's default generator, seeds 11, 12 and 13, in the order of the netlist). The threshold comes from an 11-step bisection between −40 and +40 mV, one short run (an operating point and two clock cycles, read in the second) for each step, so the resolution is 0.039 mV. The cancelled offset is the mean of the two thresholds, which is what the two swapped conversions of the SAR give.

The run took 24.4 CPU minutes with its decisions at tt, beside about nine other processes. The block before the preamplifier (two-fin swap gates, before `gmin=1e-14` was added to the bench's options) is in the last column; its seeds drew other offsets, because the block had fewer devices.

| copy | threshold, swap low (mV) | threshold, swap high (mV) | after cancellation (mV) | before the preamplifier (mV) |
|---|---|---|---|---|
| nominal | −0.020 | −0.020 | −0.020 | −0.098 |
| seed 11 | 0.410 | −0.449 | −0.020 | −0.234 |
| seed 12 | 29.707 | −29.824 | −0.059 | −0.215 |
| seed 13 | 12.793 | −12.598 | 0.098 | 0.352 |

The worst offset after cancellation is 0.10 mV against the 1 mV limit, at the search's 0.039 mV resolution.

### Mismatch bench

The fixed-seed mismatch bench (`make mismatch-bench`, six seeds at tt, `doc/design/mismatch.md`) holds the row `mismatch_comparator_offset`.

| block, draws | cancelled offset over the seeds (mV) | mean, sigma (mV) | 3σ about the mean (mV) | limit (mV) | nominal (mV) | CPU minutes |
|---|---|---|---|---|---|---|
| two-fin swap gates, no preamplifier; old draws, pump before its degeneration | −0.55 to +0.70 | +0.25, 0.50 | 1.75, missed | 1 | −0.12 | 4.24 |
| LVT preamplifier loads; old draws, pump before its degeneration | −0.12 to +0.20 | +0.01, 0.11 | 0.33, met | 1 | −0.04 | 4.44 |
| LVT preamplifier loads; old draws, pump as it stands | −0.16 to +1.33 | +0.24, 0.57 | 1.94, missed | 1 | −0.04 | 4.48 |
| SLVT preamplifier loads; old draws, pump as it stands (comparator deck only) | −0.04 to +0.12 | +0.007, 0.057 | 0.18, met | 1 | −0.04 | 2.21 |
| LVT preamplifier loads; new draws | −0.04 to 0.00 | −0.026, 0.020 | 0.087, met | 1 | −0.04 | 3.80 |
| SLVT preamplifier loads (as drawn); new draws | −0.04 to 0.00 | −0.013, 0.020 | 0.074, met | 1 | −0.04 | 2.96 |

Each is the whole bench run by hand (`python3 -m benches.mismatch --corner tt`; the first three with one worker in place of two) except the fourth, which ran the bench's comparator deck on the six seeds' copies with the old draws given to `coctile.mismatch.mismatched` by a study script, not kept. The old draws came from one generator a seed for all four cells, so the pump's change gave the comparator other offsets; each cell now has its own generator (`doc/design/mismatch.md`), and the new draws give the comparator smaller raw offsets, ±1 to ±11 mV. The old draws' seed 4 (±30 mV) is the study case of a large raw offset: it kept +1.33 mV with LVT loads and keeps +0.12 mV with SLVT loads, and its residual came from the common mode, which differs by the raw offset between the two conversions (`doc/notes/cmp-preamplifier-headroom.md`). No seed of either set now sits near the limit.

## What was not run

The ff decision run stops with a time step too small at the first rising clock edge, with this block and with the one before it (`doc/notes/cmp-ff-timestep.md`); its cause has not been found, so the 0.5 mV resolution at ff is not shown. Copies of the 0.32 V deck with Gear integration, without `gmin` or with an initial condition on the SR latches, and the same deck at 0.39 V, stopped at the operating point or at 55 ps; none ran through. The offset and mismatch runs were made at tt only, and at one common mode, 0.39 V. Noise was not simulated (ngspice transient devices are noiseless), so the 0.5 mV decisions show the static behaviour only. The loop bench, which loads VCTRL and the tap with this block with its clock low, was not run again; the block's static current there is about 6.6 µA at tt. The preamplifier's gain was measured at an operating point only, not during evaluation, and the kickback left on the tap was not measured. `make cmp-offset` (seeds 11 to 13, above) was not run again with the SLVT loads; its table is from the LVT loads.
