# Coctile

Coctile is a per-tile clock PLL for a many-core accelerator. It multiplies a 250 MHz reference by N = 6 to 12, so each tile clock hops between 1.5 and 3.0 GHz in 250 MHz steps. The loop is an integer-N, supply-regulated ring PLL on the ASAP7 predictive FinFET models at 0.70 V ±5% from −40 to 125 °C. It is a pre-layout design: every analog block is a hand-written SPICE subcircuit simulated in ngspice, with ideal resistors and capacitors that spread by ±20% over corners and 0.15 fF of wire load on every local net.

```
 ref ──►┌─────┐ up/dn ┌────┐        ┌─────┐ VREG ┌──────┐    ┌─────┐
        │ pfd ├──────►│ cp ├─VCTRL─►│ reg ├─────►│ ring ├───►│ buf ├──► clkout (1.5 to 3.0 GHz)
 fb ───►└──▲──┘       └──▲─┘   │    └─────┘  │   └──▲───┘    └──┬──┘
  ▲        │ rst    icp[4:0]  lf: R1, vc1, C1, C2  Cdec   band[2:0] │ clkdiv
  │        │                   │      │                           │
  │        │         ┌─────────┴──────┴─┐  tap  ┌─────┐           │
  │        │         │ dac: string and  ├──────►│ cmp │           │
  │        │         │ preset buffer    │       └─────┘           │
  │        │         └──────────────────┘                         │
  └────────┴──────────────────── div (TSPC 2/3 and counter) ◄─────┘
```

The phase-frequency detector drives a current-steering pump into a series R-C filter with a shunt ripple capacitor. A five-transistor amplifier and a PMOS pass device copy VCTRL onto the ring rail VREG. The four-stage pseudo-differential ring has an eight-band capacitor bank, the buffer shifts its swing to the full supply, and the divider closes the loop. A resistor-string DAC presets the filter through its own buffer, and a StrongARM comparator compares VCTRL with the DAC's tap for the successive-approximation capture.

## Results

Every figure below is from the schematic, that is transistor simulation in ngspice of the blocks in `blocks/`, unless it says otherwise. The phase-domain model is not built yet, so no figure comes from it. The rows of the specification that are not met or not built yet stand in `signoff/pending`.

| figure | value | specification | run |
|---|---|---|---|
| lowest frequency of the slowest band, worst corner | 1.22 GHz (ff, 125 °C) | ≤ 1.5 GHz | ring bench, `signoff sim signoff/coctile.toml ring` at tt, ss and ff, −40 and 125 °C |
| highest frequency of the fastest band, worst corner | 3.64 GHz (ss, 125 °C) | ≥ 3.0 GHz | the same |
| smallest overlap of adjacent bands, of the wider span | 51% (ss, 125 °C) | ≥ 10% | the same |
| worst aim margin of the seven targets | 11.2 mV (ff, 125 °C) | > 0 | `make ring-bench` |
| lock time from a 500 ps phase error, tt (ss) | 148.5 ns (208.5 ns) | ≤ 600 ns | settling run of the two-run form (behavioural ring, buffer and divider fitted at the corner), `signoff run signoff/coctile.toml`; ff has no figure yet |
| static phase error, tt (ss) | 5.3 ps (14.6 ps), feedback early | ≤ 20 ps | the same settling run |
| power at 3.0 GHz in lock, tt | 0.644 mW | ≤ 14 mW | ten reference cycles with every block on transistors, `make` |
| counts and correction in lock, tt and ss | 12 output cycles in every reference cycle, correction of the right sign | | the same ten-cycle run |
| lock time on transistors alone, tt | 128.5 ns, static phase error 7.0 ps, 0.679 mW | | whole loop on transistors for 500 ns, `python3 -m benches.loop --corner tt --codes 1 36 8 --stop 500` |
| PFD reset pulse, tt / ss / ff | 54.0 / 73.6 / 41.5 ps | 40 to 80 ps | `make bench-pfd` |
| pump UP/DN mismatch over the window, worst corner | 2.4% (ss) | ≤ 5% | `make bench-cp` |
| regulator tracking error with the ring, worst corner | 4.6 mV (ss) | ≤ 10 mV | `make review-reg` |
| DAC preset error of `vc1` at 60 ns, 0.12 V step | under 0.06 mV at tt, ss and ff | half an LSB, 1.1 mV | `make review-dac` |
| divider count at 3.6 GHz, N = 6 to 12 and back | no wrong cycle at tt, ss or ff | | `make bench-div` |

`make` writes the settling run's lock transient to `doc/plots/lock_tt.png`, which is not committed. The committed lock transient, `doc/plots/lock_tt_500ns.png`, is that of the 500 ns run with every block on transistors, and the tuning curves at tt are `doc/plots/tuning_tt.png` (`make tuning-plot`). The whole 800 ns loop on transistors costs about 112 CPU minutes a corner, over the specification's 30 minutes, so the sign-off runs the specification's two-run form in its place (`doc/design/settling.md`); `make loop-transistors` runs the single 800 ns run. The whole `.ci/run` took 89 minutes on an 8-core machine, most of it in the loop bench at ss (block measurements, then the settling run); on 2 cores it is expected to come close to CI's 120 minutes.

## Running it

The project needs ngspice 45 with the OSDI BSIM-CMG model, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 with NumPy, SciPy, matplotlib and pytest (`requirements.txt`), GNU make, and the sign-off command `signoff`. `signoff` is the project's sign-off: `signoff run signoff/coctile.toml` runs every bench at the corners of the locked limits file and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | installs the Python packages, runs the closed loop at the typical corner, prints its figures and writes `doc/plots/lock_tt.png` |
| `make test` | runs the project's own tests, prints `signoff/pending`, then `signoff run signoff/coctile.toml` whole |

`.ci/run` installs what it uses and calls `make test`. Longer sweeps and the design-review runs are make targets whose results are recorded in the design records: `make ring-bench`, `make bench-cp`, `make bench-pfd`, `make bench-div`, `make review-dac`, `make review-reg`, `make review-release`, `make review-timing`, `make tables`.

## Repository

| path | contents |
|---|---|
| `blocks/` | the nine blocks, one subcircuit a file: `pfd`, `cp`, `lf`, `reg`, `ring`, `buf`, `div`, `dac`, `cmp` |
| `tables/` | gm/ID and inverter-delay tables swept from the kit's models, with their generator |
| `benches/` | ngspice benches written by Python scripts, including the signed-off `ring` and `loop` benches |
| `coctile/` | the ngspice runner, corners, measurements and plots |
| `tests/` | tests of every measurement, with their inputs in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the open items |
| `doc/design/` | a design record for each block and for the loop |
| `doc/design_review.rst` | the findings of the design review and the run that covers each |
| `doc/notes/` | one note for each design failure met, with its cause and fix |
