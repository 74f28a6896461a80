# PFD: kit flip-flops made the bench too slow

The first PFD was built from two kit `DFFASRHQNx1_ASAP7_75t_R` flip-flops, with the bench driving its inputs through kit `BUFx2_ASAP7_75t_R` cells. The kit netlist carries each cell's extracted parasitic network (hundreds of small resistors and capacitors), and ngspice cut its time step to tens of femtoseconds at every edge. A 3 ns stretch took almost four minutes, so the full 37 ns bench could not finish in a design iteration.

The flip-flops were replaced by transistor-level precharged edge cells inside `blocks/pfd.sp`, and the bench now drives ref, fb and rst through two-inverter transistor drivers. The same 37 ns run takes about 45 s at tt. The divider was written without kit cells for the same reason.
