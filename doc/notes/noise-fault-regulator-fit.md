# Jitter fault that stopped the model bench

The jitter fault types the regulator's tail with 2 fins instead of 24, so the amplifier runs on 10 µA. The noise bench took it from the start, but the first `model` bench runs stopped in their regulator fit before reaching the jitter. A fault that stops its bench is no catch for the sign-off, because the row then fails on a crash, not on its figure.

With a tail that small the regulator's response at the light load peaks, and two real poles no longer follow it. The model bench first fitted the loop bench's ac run (`benches.loop.measure_hreg`, 0.19 mA at 0.39 V), and that fit stopped with "neither one nor two real poles follow the regulator's response within 5%". The same runs with the tail at other sizes, at ss, 125 °C, gave:

| tail fins | poles of that fit | VREG noise at 10 MHz | against 24 fins |
|---|---|---|---|
| 24 | 104.9 MHz | 2.65e-17 V²/Hz | 1 |
| 8 | 112.0 MHz | 8.01e-17 V²/Hz | 3.0 |
| 6 | 113.1 MHz and 3.2 GHz | 1.08e-16 V²/Hz | 4.1 |
| 4 | two at 191.2 MHz | 1.68e-16 V²/Hz | 6.4 |
| 3 | no fit | 2.33e-16 V²/Hz | 8.8 |
| 2 | no fit | 3.80e-16 V²/Hz | 14.4 |

A tail of 4 fins let the model bench run through, but its jitter came to 4.911 ps, under the 5 ps that the fault must cross. With 3 fins the regulator bench's own fit (`benches.reg.hreg`) then stopped at the −40 °C end. Once the model bench took the real pole of the regulator's phase up to 25 MHz wherever `benches.reg.hreg` fails, the 2-fin fault ran through at ss: `jitter_rms_ps = 6.614` (regulator 5.755 ps), from `python3 -m benches.model --corner ss` on a patched copy. The fault therefore stays at 2 fins, and it depends on that fallback: a change to the model bench's regulator fit must be checked against this patch.
