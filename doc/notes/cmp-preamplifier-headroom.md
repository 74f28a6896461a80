# cmp: the preamplifier's input pair had too little voltage across it, so the swap kept the latch's offset

With the mismatch bench's old draws (one generator a seed for every cell, `doc/design/mismatch.md`), seed 4 left +1.33 mV of comparator offset after the two swapped conversions (thresholds −29.65 and +32.31 mV) and seed 1 +0.39 mV (+29.81 and −29.02 mV), so the row `mismatch_comparator_offset` read 1.94 mV against 1 mV. Neither the kickback through the swap gates nor the tail mirror set it (`doc/notes/cmp-swap-kickback.md`).

## Cause

The bench holds `inn` at 0.39 V and moves `inp`, so at a threshold of −30 mV in the straight conversion and +30 mV in the swapped one the two conversions sit 30 mV apart in common mode. One run checked that this is the path: the same seed with `inp` and `inn` each moved by half the trial around 0.39 V, so that both conversions see 0.39 V, left −0.04 mV, the nominal comparator's figure. Two more runs of the same seed split the parts: with the latch's devices (its input pair, tail, regenerative pairs, resets, node inverters and SR latch) without offset the thresholds were ±11.06 mV and the residual 0.00 mV; with the preamplifier's pair, loads and tail without offset they were −20.04 and +20.74 mV and the residual +0.35 mV. The residual is the latch's offset, referred to the input through the preamplifier, moving with the common mode; seed 4 draws 24 mV across the latch's input pair and 25 mV across its regenerative NMOS pair.

The preamplifier's LVT diode loads held its outputs at 0.385 V, and its tail node sits one SLVT gate-source voltage below the input, 0.246 V at 0.39 V in, so the input pair had 0.14 V across it at tt and less as the input rises. An operating point of the block alone gave a gain of 1.94 at 0.375 V and 1.91 at 0.405 V at tt, and at ss 125 °C 1.71 at 0.39 V and 0.95 at 0.46 V, where the pair leaves saturation. The change at tt in the operating point is 0.8%, less than the 13% that the residual needs (2.66 mV of the latch's 20 mV); the rest is presumably from the evaluation, when the latch's input pair pulls the preamplifier's outputs down and the pair's drain comes closer to its source, but the gain during evaluation was not measured.

## Fix

The preamplifier's loads are `pmos_slvt` in place of `pmos_lvt`, still one fin at l = 42 nm: 0.26 V of source-gate voltage in place of 0.32 V at 1.45 µA (gm/ID 16 to 17, `tables/gmid_tt.csv`), so the outputs sit at 0.45 V at tt and the pair keeps 0.2 V across it. No device was added and no other size changed, so the mismatch bench draws the same offsets for it.

| operating point of the block alone, gain plus − minus to the preamplifier's outputs | 0.32 V | 0.39 V | 0.46 V | outputs at 0.39 V |
|---|---|---|---|---|
| tt 25 °C, LVT loads | not run | 1.93 | not run | 0.385 V |
| tt 25 °C, SLVT loads | not run | 1.96 | not run | 0.446 V |
| ss 125 °C, LVT loads | 1.89 | 1.71 | 0.95 | 0.386 V |
| ss 125 °C, SLVT loads | 1.91 | 1.88 | 1.64 | 0.446 V |
| ss −40 °C, SLVT loads | 1.98 | 2.00 | 1.97 | 0.393 V |
| ff −40 °C, SLVT loads | 1.99 | 2.01 | 2.02 | 0.457 V |
| ff 125 °C, SLVT loads | 1.92 | 1.92 | 1.86 | 0.507 V |

At tt the gain with SLVT loads moves by less than 0.1% between 0.36 and 0.42 V. The latch's input pair now sees 0.45 V on its gates in place of 0.39 V, 20 µA a fin in place of 14 µA (`tables/gmid_tt.csv`).

## Runs

All from the schematic at tt. The old draws are reproduced by a study script that hands `coctile.mismatch.mismatched` the single generator's offsets; it and the deck with both inputs moved were made for these runs and are not kept.

| run | seed 4, thresholds and residual (mV) | CPU minutes |
|---|---|---|
| bench's comparator deck, old draws, LVT loads | −29.65 / +32.31, +1.33 | 0.39 |
| both inputs moved, common mode 0.39 V in both conversions | −30.59 / +30.51, −0.04 | 0.39 |
| latch devices without offset | −11.06 / +11.06, 0.00 | 0.38 |
| preamplifier's pair, loads and tail without offset | −20.04 / +20.74, +0.35 | 0.38 |
| preamplifier's loads alone without offset | −22.77 / +24.18, +0.70 | 0.44 |
| preamplifier's pair alone without offset | −25.12 / +26.91, +0.90 | 0.44 |
| SLVT loads | −30.20 / +30.43, +0.12 | 0.41 |

With the SLVT loads, all from the schematic:

| run | figure | CPU minutes |
|---|---|---|
| the old draws, the bench's comparator deck on all six seeds | −0.04 to +0.12 mV, 3σ 0.18 mV, met (1.94 mV with LVT loads) | 2.21 |
| `signoff sim signoff/coctile.toml mismatch --corner tt`, new draws (`doc/design/mismatch.md`) | 0.074 mV, met (0.087 mV with LVT loads, by hand) | 3.95 |
| `python3 -m benches.cmp --corner tt`, decisions | 48 of 48, 35.8 to 48.5 ps, 4.61 µW | 2.76 |
| the same at ss | 48 of 48, 48.9 to 68.0 ps, 3.74 µW | 1.12 |
| the same at ff | stops at 2.03 ns with a time step too small at `inp`, as before (`doc/notes/cmp-ff-timestep.md`) | 0.17 |
| the block alone with its clock held low | 5.66 µA at tt, 8.46 µA at ff 125 °C | |

Seed 4 of the old draws keeps +0.12 mV, 1.5 steps of the bench's 0.078 mV resolution, so a small part of the common mode's effect is left. The static current still flows in standby (`doc/design/cmp.md`).
