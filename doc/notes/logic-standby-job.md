# Logic: a wake waited for ever on its entry's code

In the first run of `hop_chain`, a wake at a ratio written in standby never preset. STATUS read 3 and the sequencer sat in its request state, waiting for the target's corrected code, with the arithmetic unit idle and the sequencer's job flag set.

The target's walk was owed: a standby entry had followed a move of the reading and ended the walk midway. The unit may take the entry that a request waits on in any state, and the ratio written during standby made the target that entry while the sequencer was still in standby. The job was launched there, on the free-running clock, but the unit runs on the gated clock, which is stopped in standby, so it never saw the start, and the job flag stayed set with no job to end it.

A request's target now goes first in every state but the standby ones, where any job is ended while the gated clock still runs. The wake's request takes the target first once the gated clock runs again, and the chain's wakes preset within 19 cycles of the wake request.
