# Spur bench: the locked offset moved with the time step and the reference driver's load

The VCTRL ripple of a loop in lock is set by what each reference edge leaves on the filter, so the bench must put the feedback edge where the pump's net charge a cycle is zero to well under a picosecond. One picosecond is about 19 aC at Icp = 18 µA, which makes a 17 µV step on C2 at every edge, three times the ripple of a balanced cycle at tt.

The first offset run held the pump's output on a voltage source and integrated the source's current over its third cycle. At tt its zero lay at −5.29 ps with a 2 ps largest step and at −4.32 ps with a 4 ps step. The ripple run, at a 4 ps step, started at −4.03 ps, left about 40 aC a cycle on the filter, and VCTRL jumped by 36 µV at each edge and fell back through R1 and C2. That sawtooth read as 12.2 µV at the reference, against 5.2 µV with the feedback at −5.4 ps. The hold was not the cause: with the real filter in its place and the charge read as the change of C1·vc1 + C2·VCTRL, the zero still lay at −4.45 ps with a 4 ps step. At ff the ripple run at the offset run's zero left +51 aC a cycle with a 4 ps step and −10 aC with 2 ps. The detector's pulses, 40 to 75 ps long with edges of a few picoseconds, are integrated too coarsely at 4 ps.

The two detectors of the offset run also shared one reference driver, whose edge the second input slowed. With a driver for each, as the ripple run has, the zero moved from −5.42 to −6.46 ps at tt and from −2.66 to −4.05 ps at ss (1 ps step). Adding the regulator's input to each filter moved it by less than 0.02 ps at ss.

The offset run now has a reference driver for each detector, drives the real filter, reads the charge across the first reference edge, and runs at the ripple run's 2 ps step, so that both integrate the pulses alike. Each ripple run prints the charge that its measured cycles still leave on the filter (`ripple_net_charge_fc`) and the offset error that it stands for (`ripple_offset_error_ps`), so that a figure read off balance can be told. At 1 ps the offset run's zero lies 0.05 ps (tt) to 0.4 ps (ff) from its zero at 2 ps, so the 2 ps runs are not converged to that accuracy.
