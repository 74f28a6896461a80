# Loop: the lock point did not see a leak into the filter

The loop bench took its static phase error from the lock-point deck, which held VCTRL on an ideal source with the detector and the pump alone. A charge that enters the filter in lock from anything else (a preset switch, the comparator's input, the regulator's input, the ripple through R1) moves the loop by I·Tref/Icp but not that figure. With 50 nA planted from VCTRL to ground in a copy's filter, the loop bench at tt moved the settling run's own final mean from −3.32 to +7.16 ps and still printed `static_phase_error_ps` = 1.837 against 1.829 ps without the leak (the fifth design review, case 61, schematic).

The cause was the deck's holding node. A source on VCTRL takes every current into VCTRL, so only the pump's charge reached the balance. The fix holds the filter's integrating node `vc1` instead, and the deck carries R1 and C2 (`blocks/lf.sp`), the DAC with its string on and its buffer and switches off, the comparator's input and the regulator with the ring's fitted current as its load, wired as in the analog top (`benches/lock_point.sp`). C1 and C2 carry no mean current over a periodic cycle, so the holding source's mean current is the net charge from every block. A short agreement run of the settling deck from the lock point's state shows where the loop goes from there, and the row takes the larger of the two (`doc/design/settling.md`).

Two failures met on the way are kept here.

| failure | cause | fix |
|---|---|---|
| the first deck with `vc1` held read charges of 3.15, 0.67 and 0.12 fC in the third to fifth cycles at one delay at tt, and a lock point near −75 ps | the reference's first edge came 40 ps after the release, so UP stayed high for a whole cycle until the first feedback edge and kicked VCTRL by 33 mV; the kick decays over R1·C2 (2.75 ns), a factor of about 0.2 a cycle, so it was still in the averaged cycles | the reference's first edge comes one cycle after the release; the charge a cycle then settles to 0.1 ps of its eighth cycle by the third, from which the bench averages two cycles |
| at the same delays the deck's errors came 11.1 ps earlier than in the deck that held VCTRL in some runs (an origin of 1.0602 ns with the divider's delays, against 1.0715 ns), and at the old place in others (1.0715 ns in the loop bench's run at tt, 1.0713 ns with trap damped to 0.45); with the 12 ps either side of the target that the bench first used, the leak copy's two errors missed its target by 0.16 ps | not found: the reference's edges lie within 0.2 ps in both, and the feedback edge moves, in a path (the phase integrator, the behavioural prescaled clock and the divider's output stage) that is the same in both decks; the undamped deck also stops at 0.11 ns with a time step too small at `ibias` at some delays (1.0602 ns with a 10, 25 or 33 ns end), before any edge | the bench places its delays from the middle of the two origins with 16 ps either side, so that they bracket the target in both (`benches.lock_point.ORIGIN`, `SPREAD`), prints the deck's own origin (`lock_point_origin_ns`) and places the agreement run's phase from the settling run's own first error; a delay that stops goes again with trap's damping at the same step. The lock point came out +2.64 ps at tt at the later origin and +2.69 ps at the earlier, there from two errors that did not bracket it; the cause stays open (`lock-point-origin` in `signoff/pending`) |

With both fixes, one run of the loop bench at tt by hand (`python3 -m benches.settling --corner tt`, schematic) gave a lock point of +2.639 ps with a halving move of 0.079 ps, and the agreement run settled at +1.690 ps; the row took +2.639 ps. The leak copy's lock point from the same settled state was +13.309 ps, a move of +10.67 ps against the leak's 11.28 ps of I·Tref/Icp, so the figure now sees the leak (`doc/design/settling.md`).

By hand at tt (the loop bench's block runs, then `benches.lock_point.balance` at the settling run's final level of 0.39863 V, schematic), the delays' 8 ps runs took 116 and 118 CPU seconds (5819 and 5971 points) and the nearest delay's 4 ps run 139 CPU seconds (8555 points), 376 CPU seconds in all, against 80 to 110 for the deck that held VCTRL: the DAC, the comparator and the regulator add their devices to every point. The agreement run took 98 to 118 CPU seconds (16,500 to 16,800 points).
