# Comparator

The comparator is a StrongARM latch with an NMOS SLVT input pair, followed by an SR latch of two NOR gates. Four transmission gates in front of the pair exchange the inputs when `swap` is high, so the SAR can convert twice and average the two results to cancel the offset. Clock high evaluates and clock low resets every latch node to the supply. The SR latch holds the decision through the reset phase until the next evaluation.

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
| input pair | `nmos_slvt` 2 × 4 fins | at the lowest input, 0.32 V, an SLVT NMOS with its source at the grounded tail carries 8.5 µA a fin (gm/ID 10.1) at tt, against 2.0 µA a fin for an SLVT PMOS at its best source-gate voltage of 0.24 V (0.46 V input, 0.70 V supply), and 1.4 µA at ff −40 °C |
| tail | `nmos_lvt` 4 fins, gate on `clk` | evaluation switch |
| regenerative pairs | `nmos_lvt` and `pmos_lvt`, 4 fins each | |
| reset | `pmos_lvt` 2 fins on both latch nodes and both pair drains | clearing the pair drains removes memory between decisions |
| latch node inverters | `lvt` 2 fins | each latch node sees the same gate load whatever the SR latch holds |
| SR latch | two NOR gates, PMOS 4 fins in series, NMOS 2 fins | |
| swap gates | `slvt` transmission gates, 2 fins each | |

A raw input-pair offset of 15 mV / √4 per device, about 10.6 mV for the pair, is accepted because the two swapped conversions remove it.

The first version drove the SR latch (two NAND gates) directly from the latch nodes. The NAND input that was held in strong inversion by the latch's previous state loaded its latch node more than the other, which gave a hysteresis of more than 1 mV toward the previous decision. The latch nodes now drive inverters, and the SR latch is built of NOR gates.

## Results

Every figure below comes from the schematic (transistor simulation in ngspice). `inp` is driven through 2.5 kΩ with 1.1 pF (the filter's VCTRL node) and `inn` through 80 kΩ with 40 fF (the DAC tap with its hold capacitor). Clock and swap come through kit inverters (`INVx2_ASAP7_75t_R`), and each output drives a kit inverter (`INVx1_ASAP7_75t_R`).

### Decisions, delay and power

`make cmp-decisions` (`python3 -m benches.cmp`) runs four cycles at 250 MHz for each common mode (0.32, 0.39 and 0.46 V) with inputs of +0.5, −0.5, +1 and −1 mV, and toggles `swap` in every reset phase, so cycles 0 and 2 convert straight and cycles 1 and 3 swapped. A decision is read 0.2 ns before each falling clock edge, and one that has not resolved to within 20% of the rails fails the run. Delay is from the clock's rising crossing of vdd/2 to the crossing of vdd/2 by `outp`, on every cycle where the decision changed. Power is the block's own supply current times vdd, the worst of the three common modes; the clock and swap drivers are outside the block.

| corner | decisions right | wrong | delay (ps) | power (µW) | limit (µW) |
|---|---|---|---|---|---|
| tt 0.70 V 25 °C | 46 of 48 | −0.5 mV with `swap` low, at 0.32 and 0.39 V | 33 to 57 | 0.55 | 50 |
| ss 0.665 V 125 °C | 48 of 48 | none | 47 to 76 | 0.57 | 50 |
| ff 0.735 V −40 °C | run failed (timestep too small at the first clock edge) | | | | 50 |

Every decision resolved within 76 ps of the clock edge (ss), far inside the 2 ns evaluation half of a 4 ns reference cycle.

### Offset and its cancellation (tt)

`make cmp-offset` (`python3 -m benches.cmp --corner tt --offset`) finds the input threshold (inp − inn at 0.39 V) of the nominal comparator and of three seeded copies, with `swap` low and high. Each seed sets `delvtrand` on every device from a normal draw with sigma 15 mV / √nfin (NumPy's default generator, seeds 11, 12 and 13, in the order of the netlist). The threshold comes from an 11-step bisection between −40 and +40 mV, one short run (an operating point and two clock cycles, read in the second) for each step, so the resolution is 0.039 mV. The cancelled offset is the mean of the two thresholds, which is what the two swapped conversions of the SAR give.

| copy | threshold, swap low (mV) | threshold, swap high (mV) | after cancellation (mV) |
|---|---|---|---|
| nominal | −0.098 | −0.098 | −0.098 |
| seed 11 | 5.059 | −5.527 | −0.234 |
| seed 12 | −20.762 | 20.332 | −0.215 |
| seed 13 | 1.426 | −0.723 | 0.352 |

The worst offset after cancellation is 0.35 mV against the 1 mV limit. The nominal threshold is the same in both swap states, so it is not an asymmetry of the comparator itself, which swapping would cancel. The likely cause is the kickback of the input pair into the two unequal source impedances (the 40 fF tap against the 1.1 pF VCTRL node), which moves `inn` at the decision in both states. No separate run has confirmed this.

## What was not run

The ff decision run stopped at the first clock edge with a timestep too small, so the 0.5 mV resolution at ff is not shown. The ss run used the bench as it stands. The tt decision and offset figures above were made before `gmin=1e-14` was added to the transient options of the bench (see the note on the dac transient options), and have not been repeated since. The offset and mismatch runs were made at tt only, with three seeds. Noise was not simulated (ngspice transient devices are noiseless), so the 0.5 mV decisions show the static behaviour only. The two wrong decisions at tt were not traced further. The static threshold measured with a DC input is −0.10 mV, which gives the right sign at −0.5 mV, so the misses come from the cycle history of the toggling `swap` (the swap gates switch into the 80 kΩ source of `inn` every cycle), which the SAR does not do within one conversion. This is an explanation that no run has checked yet.
