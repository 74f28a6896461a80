# PFD: up/upb crossing skew above 3 ps

In the first transistor PFD the true output went through a two-fin pass gate and one inverter, and the complement through the state inverter and one inverter. At tt the up output crossed mid-supply 4.3 ps ahead of upb on its rising edge (1.6 ps on its falling edge), and 5.8 ps ahead at ss.

The state inverter carries the reset nand, the keeper of the dynamic node and the complement driver, so it was slower than the pass gate. The pass gate was cut to one fin and the state inverter raised to three fins. The worst crossing skew is now 2.5 ps at ss (`python3 -m benches.pfd --corner ss`).
