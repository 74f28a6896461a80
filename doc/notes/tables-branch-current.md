# Subthreshold gm from the drain source's current

The first gm/ID sweep took the drain current from the branch current of each drain's voltage source. At the fast corner (-40 °C) that current came out in steps of about 1.4e-14 A, so below a few picoamperes the finite differences gave gm/ID up to 166 (the physical limit is q/kT, about 50 at -40 °C) and zero or negative gds. The branch current carries the rounding of the whole matrix solution, while the model's own channel current does not. The sweep now saves the operating-point variable `ids` of every device over the .dc run and differences that, which gives a smooth gm/ID that stays below q/kT at every corner. The operating-point `gm` and `gds` of one device per polarity are still compared with the differences at |VGS| = |VDS| = 0.35 V, and the run fails beyond 2%.
