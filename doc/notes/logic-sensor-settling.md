# Logic: temperature reads before the sensor settled

The temperature sensor's output settles 3.6 µs after its enable rises at ss −40 °C (the temperature sensor's design, start-up), and its enable is `dac_en`. The logic read it at calibration right after the loop-gain reading, about 70 cycles (0.3 µs) after `dac_en` rose at start-up, and in the second slot after a wake's lock, about 1.3 µs after `dac_en` rose again. With the plant's sensor rising from ground with a time constant of 0.45 µs, the calibration's first two reads were both code 0, below the string's first tap, so they agreed and every reference of the calibration took reading 0 (`sensor_settling` on the logic before the change).

A temperature read now starts only once `dac_en` has been high for 1024 cycles (4.1 µs) without a break. A 10-bit count on the gated clock, with no reset, counts the cycles of `dac_en` high and holds at its top; it is cleared in every cycle in which `dac_en` is low or falls next, so it is cleared at standby entry before the gated clock stops and it reads zero at the wake. Calibration waits for the count after the loop-gain reading, with the loop held in reset, and a temperature slot while locked before the count is full is taken as a VCTRL capture. `sensor_settling` now reads the settled code at calibration, takes no read earlier than 1024 cycles after `dac_en` rose, and moves no entry at the wake; calibration from reset takes about 960 cycles longer.
