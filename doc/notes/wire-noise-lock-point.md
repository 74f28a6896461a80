# Wire-load study: the noise runs' kicks miss half the cycle at 2×

With `cwire` doubled in the ring, divider and detector, the model bench at ss 125 °C stopped in its noise part with "the samples leave a quarter of the cycle or more without a point". The impulse run (`benches/isf_ring.sp`) takes its band, level and period from the lock point recorded in `benches/noise.py` (band 0, 0.392 V, 333.65 ps), and places each of its 20 kicks 4.05 recorded periods after the one before, so that the kicks step through the cycle by a twentieth. The 2× ring at 0.392 V runs at a period of 340.4 ps (333.6 ps at 1×, measured from the same run's outputs between 3 and 5 ns), so each kick lands 0.03 cycle earlier instead of 0.05 later, the 20 kicks cover 0.6 of the cycle, and the resampling refuses the gap, as it should.

The check did its work; the cause is the recorded lock point, which holds for one ring only. The fix belongs to the noise bench: take the band, level and period of 3.0 GHz from the point's own ring runs (the model bench has them before its noise part) and size the kick pitch from the measured period. Until then the model bench has no jitter for any ring other than the signed-off one. The study's ss 2× dynamics and hops were taken from the parameters the bench wrote before its noise part (`--from`), which at 1× gives exactly the bench's own figures.

The noise bench now measures the period before its impulse run and moves the level to 3.0 GHz where the ring has moved (`benches/noise.py` `lock_point`). With the wire load doubled its impulse run at ss 125 °C ran at 2.99987 GHz and passed its checks; the jitter fault's copy still gives 6.24 ps at ss (model bench at ss, schematic block runs), and the design without the fault 3.25 ps, where the pump's share fell from 0.94 to 0.45 ps with the degenerated pump.
