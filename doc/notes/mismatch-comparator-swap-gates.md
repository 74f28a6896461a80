# Mismatch: the comparator's swap gates leave an offset that swapping keeps

In the fixed-seed mismatch run at tt (`python3 -m benches.mismatch`, schematic), the comparator's offset after the two swapped conversions spread from −0.55 to +0.70 mV over six seeds, 3σ about the mean 1.75 mV, against the architecture's 1 mV. The nominal comparator leaves −0.12 mV. The row `mismatch_comparator_offset` is missed.

The residual does not follow the raw offset: seed 1 has −32.1 and +31.1 mV before cancellation and leaves −0.55 mV, seed 4 has +0.04 and +1.37 mV and leaves +0.70 mV. Two runs of the same six seeds separate the causes:

| run | cancelled offset over the seeds (mV) |
|---|---|
| bench as signed off | −0.55 to +0.70 |
| `make mismatch-equal-sources`: inn through inp's 2.5 kΩ and 1.1 pF, in place of the tap's 80 kΩ and 40 fF | −0.47 to +0.82 |
| `make mismatch-cmp-swap`: the swap gates and the swap inverter without offset, every other device as drawn | −0.16 to +0.39 |

The unequal source impedances are not the cause. With swap low the inputs reach the pair through one set of transmission gates and with swap high through the other, so the gates' own mismatch does not change sign with swap and the average keeps it. The gates are two-fin SLVT devices, 10.6 mV of sigma each, and during evaluation the pair's kickback flows through their on-resistance. That the kickback through the gates' unequal resistances is the path is an explanation that no run has checked yet.

The proposed change to `blocks/cmp.sp`, not made yet: widen the eight swap gates, for example to eight fins each, which halves their sigma and quarters their resistance, and run `make mismatch-bench` again. The gates' capacitance then loads the DAC tap's 80 kΩ source, so the decision run's settling (`make cmp-decisions`) must be checked with it.

## What was done

A run with 1 pF from `plus` and from `minus` to ground, the gates still seeded, took seeds 2 and 4 to 0.00 mV, which confirms the kickback path (`doc/notes/cmp-swap-kickback.md`). Eight-fin gates alone brought the six seeds to −0.23 to +0.08 mV, 3σ 0.50 mV, in the bench's comparator deck, but added a wrong decision at tt in `make cmp-decisions`. The block now has the eight-fin gates and a static preamplifier between them and the latch, which the latch kicks in place of the gates and the tap. With the pump before its degeneration the row then read 0.33 mV; with the pump as it stands, whose devices then came first in the draw, it read 1.94 mV, missed, from one seed whose residual was not the gates' but the preamplifier's lack of headroom, fixed with SLVT loads (`doc/notes/cmp-preamplifier-headroom.md`). With each cell drawing from its own generator the row reads 0.074 mV (`doc/design/mismatch.md`).
