# Model: the regulator's step run cost 503 CPU seconds

Until the regulator bench had an ac measurement of Hreg, the model bench took the regulator's f−3dB from the loop bench's 10 mV VCTRL step with the ring, buffer and divider running, and placed two coincident poles 3 dB down there. At tt it cost 503 CPU seconds, over the bench's whole budget of 5 CPU minutes a point, and it gave 785 MHz poles from band 4, where the loop bench's own step record calls such a figure a lower bound because the rise lies inside its one-cycle averaging window.

The bench now takes the poles from an ac run of the regulator with its rail capacitor and a load that draws the ring's lightest current, 0.19 mA at 0.39 V, first from `benches.reg.hreg` and, where that is not present, from the loop bench's ac deck (`benches.loop.measure_hreg`). An ac run costs seconds.
