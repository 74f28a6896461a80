# Fixed-seed mismatch run

The specification's mismatch is a threshold offset of 15 mV sigma on a one-fin device, scaled by 1/√nfin. ASAP7 rows cannot take signoff's `samples`, so the benches loop over six fixed seeds inside their own decks at tt. For each seed they write a copy of the blocks' netlist with `delvtrand` on every device of `pfd`, `cp`, `reg` and `cmp` and run short decks on that copy. The `mismatch` command bench (`python3 -m benches.mismatch`, `make mismatch-bench`) runs the comparator and regulator decks and prints their rows. The static phase error row needs the settled loop's own offset, so the loop bench runs the pump and detector decks of the same copies beside its two runs at tt, at the lock level and pump code of its own block runs, and prints that row (`benches.mismatch.lock_copies` and `static_row`, called from `benches/settling.py`). Each row is 3σ about the mean over the seeds.

## The draw

| item | choice |
|---|---|
| sigma | 15 mV / √nfin on every device, whatever its length or flavour (`coctile.mismatch.sigma`) |
| generator | `numpy.random.default_rng([seed, zlib.crc32(name)])`, one for each seed and cell, `name` the cell's lower-case name in ASCII (`coctile.mismatch.generator`) |
| seeds | 1, 2, 3, 4, 5 and 6, fixed in `benches/mismatch.py`; the CPU budget sets their count |
| order of the draws | each cell from its own generator, its devices in netlist order, a nested subcircuit's devices where its instance stands; a cell's draws do not depend on the other cells, their order or their device counts (`tests/test_mismatch.py`) |
| nested subcircuits | each instance gets its own renamed copy (`cp_bit__cp_xb0` to `cp_bit__cp_xb4`), with nfin evaluated from the instance's `weight`; a `delvtrand` on the shared definition would give all five pump cells the same offsets |
| netlist | signoff's `$SIGNOFF_NETLIST` under the sign-off, else `blocks/*.sp` of the four cells; the copy and its draws go into each seed's run folder |
| nominal | the decks' own drivers, bias sources and loads, but for the detector deck's load, which is the seeded pump; the kit cells are not used |

`delvtrand` is a BSIM-CMG instance parameter in volts. With the kit's cards, +50 mV on a one-fin `nmos_lvt` or `pmos_lvt` gives exactly the current of the same device with 50 mV more gate drive (6.39 to 10.87 µA for the NMOS at 0.35 V on its gate, 4.80 to 8.27 µA for the PMOS), so a positive value lowers the threshold's magnitude for both types. The bench runs that check (`benches/mismatch_delvtrand.sp`) before its seeds and stops if the sign or the unit differs.

## Decks

| deck | circuit | analysis | figure |
|---|---|---|---|
| `mismatch_pump.sp` | two copies of the seeded pump, one with UP on and one with DN on, output held at the loop's lock level, at its pump code (0.399 V and code 9 at tt), 10 µA bias | op | UP and DN currents |
| `pfd_coincident.sp` | the model bench's detector deck: the seeded PFD, `ref` and `fb` rising together through two-inverter drivers, its outputs on the seeded pump's switch array (code 31, 10 µA bias, output held at 0.399 V) | 2.2 ns transient, 1 ps step | width of each output pulse at vdd/2 |
| `mismatch_reg.sp` | two seeded regulators, VCTRL through 100 Ω, the pump's bias path as in `benches/reg.py`, loads of 2 kΩ and 400 Ω (0.2 and 1 mA at 0.4 V) | op at 0.32, 0.35, 0.39, 0.43 and 0.46 V | VREG − VCTRL |
| `mismatch_cmp.sp` | two seeded comparators, one with swap low and one with swap high, `inp` through 2.5 kΩ and 1.1 pF, `inn` through 80 kΩ and 40 fF, common mode 0.39 V, clock through a two-inverter driver | a ten-step bisection of inp − inn over ±40 mV inside the deck, each step a two-cycle transient read 0.2 ns before the second falling clock edge | both thresholds, 0.078 mV resolution |

The pump and detector decks run in the loop bench at its own lock point (at tt band 1, DAC code 36, pump code 9, VCTRL 0.399 V, `doc/design/settling.md`). The comparator deck's drivers replace the kit inverters of `benches/cmp.py`, which doubled the run time, and its latches start from `.ic` (see the note on the comparator deck).

## Rows

A seed whose run fails, or whose measurement cannot be read, is printed as `miss: seed N` and the bench exits non-zero, so each row fails with it; the figures printed are those of the other seeds. Each row is 3σ about the mean over the seeds (|mean| + 3 × the sample sigma), because every figure spreads over the parts; the worst seed is printed beside it (`*_worst_*`), and the worst of six draws lies on average about 1.6σ from the mean.

| row | figure | limit | value, 3σ | mean, sigma | worst seed | nominal | old draws, 3σ |
|---|---|---|---|---|---|---|---|
| `mismatch_static_phase_error` | `loop.mismatch_static_phase_error_ps` | 20 ps (architecture 10 ps) | 11.81 ps, met (over the architecture's 10 ps) | +2.57, 3.08 ps | +8.37 ps (seed 2, feedback late) | +1.93 ps, the settled loop's | 8.99 ps |
| `mismatch_comparator_offset` | `cancelled_offset_mv` | 1 mV (architecture) | 0.074 mV, met | −0.013, 0.020 mV | 0.039 mV (seed 5) | −0.039 mV | 1.94 mV, missed |
| `mismatch_regulator_tracking` | `tracking_error_mv` | 10 mV (architecture) | 7.49 mV, met | −2.97, 1.51 mV | 4.66 mV (seed 1, 1 mA, 0.46 V) | −2.99 mV | 4.56 mV |

The static row is the loop bench's (`signoff sim signoff/coctile.toml loop --corner tt`), with the detector on the pump's switch array. Each seed's value is the settled loop's signed offset plus the seed's shift of the lock equation from the nominal copy's; the row is |mean| + 3σ of those six values and the worst seed is printed beside it. The figures here are the loop bench's seeded copies with the present pump (`benches.mismatch.lock_copies` and `static_row`, by hand, schematic, 1.2 CPU minutes a corner), with the settled offset of the sign-off of commit 89ee1df, +1.934 ps at tt, and the nominal copy's −0.137 ps. That sign-off, on the pump before the note on its matching at the fast corner, read 16.05 ps (mean +2.91, sigma 4.38 ps, seed 2 at +9.41 ps). Before the row carried the loop's offset it was 3σ about the mean of the lock-equation values alone, 13.24 ps with the first detector drivers and the two-gate load. The comparator and regulator rows are from the schematic, `signoff sim signoff/coctile.toml mismatch --corner tt` (tt, 25 °C, six seeds, 2.74 CPU minutes, the same figures as at 3.95 CPU minutes before the pump and detector decks moved out), with each cell drawing from its own generator and the comparator's preamplifier loads in SLVT (`doc/notes/cmp-preamplifier-headroom.md`); the same bench run by hand gave the same figures for every seed. The tracking row takes 3σ over the seeds at each of the ten load and level points and holds the largest, which lies at the 1 mA load and 0.46 V.

The new generators are a change to the bench, not to the circuit: the same six seeds now give every cell other offsets, so all three rows moved. Before it one generator a seed drew every device of `pfd`, `cp`, `reg` and `cmp` in that order, so the pump's degeneration, which added devices to `cp`, gave the regulator and the comparator other offsets with no change in them (0.33 mV of comparator offset became 1.94 mV). The last column holds the old draws with the blocks as they were before the comparator's change (the runs of this record before it; the tracking figure is that of the run with the present pump). With the new draws and the comparator before its change (LVT preamplifier loads) the bench gave the same pump and regulator figures and 0.087 mV for the comparator (mean −0.026, sigma 0.020 mV, worst 0.039 mV at seed 2; 3.80 CPU minutes). The static phase error's 11.81 ps, inside the row's 20 ps, is over the architecture's 10 ps; its largest seed is 2, with −9.2% of UP/DN mismatch, most of it from a draw of +2.95σ on the 8-unit cell's sink.

| seed | UP / DN (µA) | UP−DN mismatch | UP / DN width (ps) | equation (ps) | with the loop's offset (ps) | thresholds, straight / swapped (mV) | cancelled (mV) | worst tracking (mV) |
|---|---|---|---|---|---|---|---|---|
| nominal | 17.74 / 17.71 | +0.13% | 56.06 / 55.99 | −0.14 | +1.93 | −0.04 / −0.04 | −0.04 | −2.99 |
| 1 | 16.10 / 16.05 | +0.30% | 55.17 / 55.02 | −0.32 | +1.75 | −5.20 / +5.20 | 0.00 | −4.66 |
| 2 | 17.90 / 19.63 | −9.20% | 55.95 / 56.77 | +6.30 | +8.37 | +11.06 / −11.06 | 0.00 | −2.32 |
| 3 | 20.14 / 19.21 | +4.71% | 55.59 / 56.58 | −1.69 | +0.38 | +2.15 / −2.23 | −0.04 | −3.98 |
| 4 | 12.22 / 12.66 | −3.51% | 55.62 / 55.09 | +1.44 | +3.51 | −5.82 / +5.82 | 0.00 | +2.15 |
| 5 | 12.13 / 11.57 | +4.65% | 54.81 / 55.61 | −1.81 | +0.26 | −1.13 / +1.06 | −0.04 | −2.91 |
| 6 | 21.09 / 21.24 | −0.71% | 56.64 / 55.30 | −0.94 | +1.13 | −7.54 / +7.54 | 0.00 | −3.58 |

The pump currents and widths are the loop bench's seeded copies at tt (widths on the pump's switch array, `benches/pfd_coincident.sp`); the comparator and tracking columns are the mismatch bench's.

The static row at every corner, each at its own lock level and pump code from the sign-off of commit 89ee1df and with that sign-off's settled offset, before and after the note on the pump's matching at the fast corner (schematic):

| corner (level, code) | settled offset | row before | row after | mean, sigma after | worst seed after |
|---|---|---|---|---|---|
| tt 25 °C (0.3990 V, 9) | +1.934 ps | 16.05 ps | 11.81 ps | +2.57, 3.08 ps | seed 2, +8.37 ps |
| ss 125 °C (0.3929 V, 10) | +0.579 ps | 14.31 ps | 12.01 ps | +1.33, 3.56 ps | seed 2, +8.36 ps |
| ff −40 °C (0.3851 V, 9) | +3.932 ps | 22.07 ps, over the 20 ps | 13.38 ps | +4.36, 3.01 ps | seed 2, +9.78 ps |

Before the change the trim loop left its range in seeds 1, 3 and 6, which carried the ff row over its limit. The change moves the detector and pump's own lock point by −0.03, +0.36 and −0.07 ps (`python3 -m benches.lock_point`, 8 ps), which would leave the rows at 11.78, 12.36 and 13.32 ps once the settled offsets follow it.

The new draws give the comparator raw offsets of ±1 to ±11 mV, against ±2 to ±32 mV with the old ones, so they are a milder set for it. The old draws stay as a study of large raw offsets: the bench's comparator deck on the six old copies, given the old offsets by a study script not kept, read −0.04 to +0.12 mV with the SLVT loads, 3σ 0.18 mV (mean +0.007, sigma 0.057 mV; seed 4 +0.12 mV at −30.20 / +30.43 mV; 2.21 CPU minutes), against 1.94 mV with the LVT loads. No seed of either set sits near the 1 mV limit. With the old draws the pump's degeneration and its eight-unit replica (`doc/notes/cp-unit-matching.md`, 2.85 CPU minutes) took the static row from 40.10 ps, missed (mean −0.74, sigma 13.12 ps), to 8.99 ps.

Both misses were findings in the circuit, each with its note: the pump's UP/DN spread came from its two-unit replica and undegenerated units (`doc/notes/mismatch-pump-replica.md`, fixed as in `doc/notes/cp-unit-matching.md`), and the comparator's residual from its swap gates (`doc/notes/mismatch-comparator-swap-gates.md`); with the gates' part removed, the old draws' seed 4 still kept +1.33 mV, neither the gates' nor the kickback's (`doc/notes/cmp-swap-kickback.md`). That residual came from the preamplifier's input pair, which had too little voltage across it, so that the latch's offset referred to the input moved with the common mode; SLVT loads fixed it (`doc/notes/cmp-preamplifier-headroom.md`). The detector adds little: on the pump's switches its pulse widths move by at most 1.34 ps between UP and DN.

## Static phase error

Neither `coctile/loopmodel.py` nor `coctile/loopcalc.py` holds a closed form for the lock point; it is implied by the model's detector (`coctile.loopmodel.Loop`), whose two pulses start at their own input edges and both end a reset pulse after the later one. In lock the UP and DN charges are equal, so

- feedback late by t: I_up (W_up + t) = I_dn W_dn,
- feedback early by t: I_up W_up = I_dn (W_dn + t),

with W_up and W_dn the pulse widths for coincident inputs, so that a detector skew enters as their difference. `coctile.mismatch.static_phase_error` solves this, and a test holds it to the model's own locked loop at ±5% pump mismatch (−2.564 ps and +2.564 ps over a 50 ps reset pulse). The bench takes each width as the mean of the true and complement outputs' widths, which drive the pump's two switches of each side.

### Check against a seeded settling run

`make mismatch-settling` (`python3 -m benches.mismatch --settling`, not part of the sign-off) runs the loop bench's block runs and settling run (`benches/settling.py`, ring, buffer and the divider's count behavioural, without the ten transistor cycles) on the row's worst seed, seed 2, and on the nominal blocks, side by side. The seeded copy draws the detector's and the pump's devices, as the row's copies do; with the regulator's draw as well, the bench's one-pole regulator fit missed the seeded regulator by more than its 5% (at seed 5, `doc/notes/loop-regulator-fit-margin.md`). Each copy also runs the pump and detector decks at the pump code and level that its block runs chose, and the equation gives its lock point from them. Schematic, tt, run once, with the settling run planned to a quarter of its settled rule, so both copies ran again to the fixed end:

| copy | pump code, level | Icp mismatch | equation (ps) | settling run (ps) | final drift (ps a cycle) | lock time (ns) |
|---|---|---|---|---|---|---|
| nominal | 9, 0.399 V | +0.17% | −0.16 | −1.26 | 0.000 | 84.5 |
| seed 2 | 9, 0.399 V | −10.82% | +7.32 | +6.98 | +0.005 | 72.5 |
| shift, seed 2 − nominal | | | +7.48 | +8.24 | | |

The equation gives the seed's shift within 0.76 ps of the settling runs', and the worst seed of the row, +6.16 ps, lies 0.8 ps from the seeded loop's own +6.98 ps, which is inside the 20 ps limit. The check took 31.2 CPU minutes for both copies. With the old draws' seed 1 and the pump before its degeneration the equation had overstated the shift by 4.5 ps (−15.59 against −11.07 ps) and the seeded loop locked 18.7 ps early.

## Run time

CPU minutes from the bench's `cpu_minutes` line (the ngspice children's user and system time by `getrusage`, and the script's own), with the nominal copy and six seeds, two runs side by side:

| run | CPU minutes | wall minutes |
|---|---|---|
| `signoff sim signoff/coctile.toml mismatch --corner tt`, old draws | 4.28 | 3.8 |
| the same bench by hand, old draws | 4.45 | 3.9 |
| `signoff sim signoff/coctile.toml mismatch --corner tt`, new draws, SLVT preamplifier loads | 3.95 | 3.5 |
| the same bench by hand, new draws, LVT preamplifier loads | 3.80 | 3.3 |
| the same bench by hand, new draws, SLVT preamplifier loads | 2.96 | under 3.7 |
| `signoff sim signoff/coctile.toml mismatch --corner tt`, the comparator and regulator decks alone | 2.74 | |
| the loop bench's seeded pump and detector copies at tt, beside its two runs | 0.80 | |
| the same copies by hand at tt, ss and ff, one corner at a time | 1.08 to 1.23 a corner | about 1 a corner |

A copy of the comparator and regulator decks costs about 24 CPU seconds, most of it in the comparator's ten two-cycle runs; a copy of the pump and detector decks about 7, most of it in the detector's transient on the pump's switches. Six seeds and the nominal copy keep the point inside about 5 CPU minutes; the architecture's CPU table has no line for this bench. Under the whole sign-off, with eight points side by side, the bench would cost about 20 to 30% more, as the others do.

## Studies for the notes

| make target | run | CPU minutes |
|---|---|---|
| `mismatch-pump-shares` | the pump at code 9 and 0.399 V with one device at a time at +1σ | 1.15 |
| `mismatch-pump-shares-ff` | the same at ff −40 °C, code 9 and 0.3851 V | 1.02 to 1.52 |
| `mismatch-equal-sources` | the six seeds' comparators with `inn` through inp's 2.5 kΩ and 1.1 pF (two-fin swap gates, no preamplifier) | 3.33 |
| `mismatch-cmp-swap` | the six seeds' comparators with the swap gates and the swap inverter without offset (two-fin swap gates, no preamplifier) | 2.67 |

## Not run

- The comparator and regulator rows run at tt alone; the static row's copies run at each corner's own lock level and pump code, and with the present pump only by hand.
- Six seeds: the sample sigma of six values is itself uncertain by about 30%, so the 3σ figures are estimates, not a yield.
- The divider, ring, buffer, DAC and filter carry no mismatch; the DAC's buffer offset and the ring's stage mismatch are not in any row.
- The pump's current is an operating point; its switching charge under mismatch is seen only through the one seeded settling run.
- The comparator's offset is read at one common mode, 0.39 V.
