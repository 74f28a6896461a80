# Logic: unknown band code after a reset held from time zero

The first reset test held `reset_n` low from time zero with the divided clock stopped, and `band` went unknown at the first band-search decision, 123 reference cycles after the release of reset. The Gray counter and its synchroniser had never been reset, so the window count was unknown.

In simulation an asynchronous reset written as `always_ff @(posedge clock or negedge reset_n)` acts only on the falling edge of `reset_n`. A reset that is low from time zero has no edge, and the Gray counter, whose clock never runs, keeps its initial unknown value. In silicon the reset acts on its level, so the counter is cleared.

The reset test now starts with `reset_n` high and lowers it 100 ps after time zero, as a power-on reset does once the supply is up, and checks every output from the first cycle in reset on. No RTL change was made.
