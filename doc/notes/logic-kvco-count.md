# Logic: pump code one below the model's at N = 11, tt

The first calibration case at tt wrote pump code 7 for N = 11, where the model's `calibrate` gives 8. Every band, DAC code and the other pump codes matched.

The model takes each 256-cycle count as the floor of the edges in the window. The logic's window opens at an arbitrary phase of the divided clock, so it reads the floor or one more, and the Kvco count can differ by one. At N = 11, with the 7.5 MHz target of that run, the rule's exact value is 7.55 with the model's count of 108 and 7.48 with 109, on either side of the rounding point. With the 8.5 MHz target the same happens at N = 11 at tt and ff.

Nothing in the logic was wrong. The case now accepts the pump code that the model's rule gives with the Kvco count as the model reads it or one either way.
