# Step size for the regulator's bandwidth

A 5 mV VCTRL step gave a bandwidth estimate 75% above the small-signal value at light load, because the pass device in weak inversion is far from linear for the gate swing that such a step causes. The step is now 1 mV, which brings the estimate within about 15% of the `.ac` result, and the `.ac` closed-loop response is the figure handed to the loop model.
