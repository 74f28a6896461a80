# Logic: `locked` high for one cycle after a hop left the lock

With STATUS and `locked` decoded from the sequencer's registers in the same cycle, the first run of `status_after_hop_write` read STATUS state 3 with its locked bit set, and an APB read right after the hop write returned the same. A STATUS read in the cycle after locking also showed state 5 with the locked bit clear.

The lock register (`locked_state`) follows the state one cycle behind it, and the term that drops `locked` for a hop ends once the request state takes the request. In the first cycle of the request state the lock register still held the lock state's value, so `locked` rose again for one cycle while the loop was already being held. In the first cycle of the lock state the state decoded 5 while the lock register was still low.

`locked` now also requires the lock or capture state in the same cycle, and STATUS decodes 5 only while `locked` is high and 4 otherwise, so the state and the bit agree in every cycle. The case polls both in every cycle after the write and passes.
