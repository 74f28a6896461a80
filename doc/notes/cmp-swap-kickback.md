# cmp: the kickback through the swap gates, and the preamplifier that takes it off them

The fixed-seed mismatch run at tt left 1.75 mV of comparator offset after the two swapped conversions, 3σ about the mean over six seeds, against the architecture's 1 mV (`doc/notes/mismatch-comparator-swap-gates.md`). With swap low the inputs reach the latch through one set of transmission gates and with swap high through the other, so the gates' mismatch does not change sign with swap. The explanation was that the input pair's kickback during evaluation flows through the gates' unequal resistance.

## The check

One run of the bench's comparator deck (`benches/mismatch_cmp.sp`, the six seeds' comparators, tt, schematic) on a copy of `blocks/cmp.sp` with 1 pF from `plus` and from `minus` to ground, the gates still seeded. The capacitors take the kickback's charge, so almost none of it flows through the gates while the latch decides. The copy was made for this run and is not kept.

| run | cancelled offset over the seeds (mV) | 3σ about the mean (mV) | CPU minutes |
|---|---|---|---|
| the whole bench as it stood (`python3 -m benches.mismatch --corner tt`, one worker) | −0.55 to +0.70 | 1.75 | 4.24 |
| 1 pF on `plus` and `minus` | −0.08 to +0.43 | 0.70 | 3.07 |

Seeds 2 and 4, +0.66 and +0.70 mV before, fell to 0.00 mV, so the path runs through the kickback, as the explanation said. The two seeds with the largest raw offsets, ±31 and ±16 mV, kept +0.43 and +0.27 mV. Neither run separates the gates' resistance from their capacitance.

## Wider gates alone

Eight-fin swap gates, as the first note proposed, took the same deck to −0.23 to +0.08 mV, 3σ 0.50 mV (2.44 CPU minutes). The decision run at tt (`python3 -m benches.cmp --corner tt`) then got 45 of 48 right, against 46 before. Every miss, before and after, is the −0.5 mV input with swap low in the first cycle, the first decision after the operating point. The wider gates added the miss at 0.46 V. A likely reason is that in the first cycle the tap carries nothing left from an earlier evaluation, so the kick that pulls `inn` down through its 80 kΩ during the decision favours `inp` more than in later cycles; no run has checked this.

## The fix

A static preamplifier now stands between the swap gates and the latch: an NMOS SLVT pair of eight fins in weak inversion, 1.4 µA a side from a 150 kΩ reference and a 1:1 mirror, into one-fin diode loads (l = 42 nm). The latch kicks the preamplifier's outputs, and the kick reaches the swap gates and the tap only through the pair's gate-drain capacitance; how much of it is left there was not measured. The preamplifier also holds the latch's inputs at 0.38 to 0.40 V at every corner and input level (an operating point of the block alone, not kept), so the latch does not see the input's common mode move. The swap gates stay at eight fins. The block's supply current is now 5.6 µA at ss and 6.6 µA at tt, 3.7 and 4.6 µW against the 50 µW budget, most of it static.

| run (tt unless named, schematic) | before | after | CPU minutes, after |
|---|---|---|---|
| the whole mismatch bench by hand (one worker), comparator row, 3σ, pump before its degeneration | 1.75 mV (mean +0.25, σ 0.50), missed | 0.33 mV (mean +0.01, σ 0.11), met | 4.44 |
| the same run, spread over the seeds | −0.55 to +0.70 mV | −0.12 to +0.20 mV | |
| the same, with the pump as it stands | | 1.94 mV (mean +0.24, σ 0.57), missed; −0.16 to +1.33 mV | 4.48 |
| nominal threshold after cancellation | −0.12 mV | −0.04 mV | |
| `python3 -m benches.cmp --corner tt`, decisions | 46 of 48 | 48 of 48 | 2.42 |
| the same at ss | | 48 of 48 | 1.42 |
| the same at ff | stops at 2.06 ns | stops at 2.06 ns | 0.22 |

The mismatch run's other two rows came out unchanged. Raw offsets stay large, ±4 to ±31 mV over the seeds; by the sizes the preamplifier's gain is near 2.4 and its one-fin loads carry 21 mV of sigma across the pair, and swapping removes them. The ff decision run stops with a time step too small at `inp` of the first comparator at 2.06 ns, at the same time and node with the block as it was (`doc/notes/cmp-ff-timestep.md`); its cause is still open.

## What followed

The pump's later change put new devices before the comparator's in the draw, so the same six seeds gave the comparator other offsets, and the row read 1.94 mV, missed. Seed 4 kept +1.33 mV (thresholds −29.65 and +32.31 mV) and seed 1 +0.39 mV (+29.81 and −29.02 mV); the other four kept −0.16 to −0.04 mV. Two runs of seed 4 alone, each on a copy of the block, ruled out two causes: with 1 pF on `plus` and `minus` it kept +1.41 mV, so the residual was not the kickback through the gates, and with the tail mirror at l = 42 nm it kept +1.25 mV, so it was not the tail's output resistance (0.6 CPU minutes each). The residual came from the common mode, which differs by the raw offset between the two conversions: the preamplifier's LVT loads left its input pair 0.14 V, and the latch's offset referred to the input moved with the input level. The loads are now SLVT, and the seed keeps +0.12 mV (`doc/notes/cmp-preamplifier-headroom.md`). Each cell of the mismatch bench now also draws from its own generator, so a change in the pump no longer moves the comparator's offsets (`doc/design/mismatch.md`).
