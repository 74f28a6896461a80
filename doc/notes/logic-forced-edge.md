# Logic bench: a lost divided edge when the stimulus took over the feedback input

With the model's own tt parameters in place of the ring-table ones, the edge sweep lost lock at every offset and every loss-of-lock offset was reported 13 cycles after it started, whatever its size.

In the model's tt loop the locked feedback edge lands a few picoseconds after the reference edge, where in the ring-table loop it landed just before it. The plant's fixed-edge and free-running stimuli started from a fresh phase in the cycle after they were applied, so the edge that belonged to that cycle's reference edge, due a few picoseconds into it, was never driven and one window read one count short.

The plant now gives each reference edge the divided edge nearest it and keeps the last one driven. The free-running stimulus continues from that edge at its new period, and a fixed offset that would skip an edge drives it at the opening of the cycle. The plant's tests step the fixed offset from early to late and back.
