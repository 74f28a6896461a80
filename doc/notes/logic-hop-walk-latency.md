# Logic: a hop at the end of a capture waits a cycle for its entry

`hop_in_every_slot_cycle` registers a hop at each of 64 consecutive cycles of a slot. At one offset the preset began 5 cycles after the write, against the 4 that the model's hop took.

There the write meets the cycle in which the slot's capture ends. The capture stores its code and starts the drift walk, and the hop's target is one of the entries still waiting for that capture's drift. The walk takes the target first, so the request state reads it one cycle later than it would with the drift already applied. In the first logic every entry took the drift in the same cycle as the capture, through a 395-cell update of all seven entries at once.

The walk is kept and the one cycle is taken as the hop's latency. The case now holds the worst latency against `coctile.loopmodel.REQUEST_CYCLES`, which is 5, so the model's hop counts 4 ns more than before.
