# Buffer: duty cycle held off by slow coupling settle

The buffer's self-biased input inverters first had 2 MΩ of feedback and 5 fF of coupling. The duty cycle at clkout read 43 to 46% in a 15 ns run at tt. The feedback holds the mean of each inverter's output at its trip point, which is what sets the duty cycle near 50%, but with 2 MΩ that correction has a time constant near 12 ns, and the coupling capacitors start from the charge of the operating point, where the ring is stopped with its outputs near the rails. The feedback was lowered to 200 kΩ with 10 fF of coupling (about 2 ns), and the bench starts each run from the ring's mid level so that the capacitors begin near their running charge. The duty cycle then reads 49% from 4 ns on.
