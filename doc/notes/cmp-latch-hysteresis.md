# cmp: decision stuck at the previous result

In the first version the StrongARM latch nodes drove an SR latch of two NAND gates directly. At 0.39 V and tt, a +1 mV input gave `outp` low in every cycle and a +0.5 mV input gave `outp` high in every cycle, whatever `swap` held, so the output followed the initial state and not the input. The NAND input whose stack was on (set by the latch's previous state) sat in strong inversion and loaded its latch node more than the other side, which slowed that node and favoured the previous decision by more than 1 mV. Each latch node now drives one inverter, whose load does not depend on the SR latch, and the SR latch is two NOR gates driven by the inverters. After the change 46 of the 48 decisions at tt were right, and the two misses were the −0.5 mV input with `swap` low.
