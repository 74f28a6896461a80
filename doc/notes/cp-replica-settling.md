# Charge pump: replica trim settled slowly after a VCTRL step

The first window run showed 5.7% UP/DN mismatch at tt, but the UP current was still falling at the end of each 15 ns plateau. The capacitor that sets the dominant pole of the replica trim loop was 200 fF, which put the loop's time constant near 15 ns. It was reduced to 40 fF, the held currents now settle within the first few nanoseconds of a plateau, and the mismatch at tt is below 0.5%.
