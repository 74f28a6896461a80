# Model: the regulator's step run cost 503 CPU seconds

Until the regulator bench had an ac measurement of Hreg, the model bench took the regulator's f−3dB from the loop bench's 10 mV VCTRL step with the ring, buffer and divider running, and placed two coincident poles 3 dB down there. At tt it cost 503 CPU seconds, over the bench's whole budget of 5 CPU minutes a point, and it gave 785 MHz poles from band 4, where the loop bench's own step record calls such a figure a lower bound because the rise lies inside its one-cycle averaging window.

The bench now takes the poles from an ac run of the regulator with its rail capacitor and a load that draws the ring's lightest current, 0.19 mA at 0.39 V, first from `benches.reg.hreg` and, where that is not present, from the loop bench's ac deck (`benches.loop.measure_hreg`). An ac run costs seconds.

`benches.reg.hreg` then landed, and its fit of two real poles to the ac response failed at 0.19 mA at every point tried (ss 125 °C, ss −40 °C and tt 25 °C: 'two real poles do not fit the response within 10%'), because the rail capacitor's series resistor puts a zero near the pole. The bench then runs the same ac deck (`benches/reg_ac.sp`) itself and takes the real pole whose phase follows the response up to 25 MHz, about twice the highest bandwidth the loop may have, within 1°: 104.7 MHz at ss 125 °C, 375 MHz at ss −40 °C and 303 MHz at tt 25 °C.
