# Logic: a wake waited for its entry's walk

In `hop_chain` a wake whose target still owed its walk preset up to 19 cycles after the wake request, against 3 for every other wake, and each cycle costs the wake about 4 ns of the specification's 300 ns.

A move of the reading marks every usable entry for the walk, and the unit computes the entries one at a time, about 112 cycles for all seven. A standby request ended the walk in hand and the standby states launched no job, so the gated clock stopped with entries still owed, and the wake's request computed its target first once the gated clock ran again.

Standby entry now runs every owed walk and slope job before the gated clock stops: the standby states let the unit launch jobs, and the gate's enable stays high in standby until the unit has no job in hand or owed and no reference to latch. The analog side follows the states as before, so the order of the enables at standby entry is unchanged. A TABLE write in standby marks its entry as owing a reference and clears its walk; its corrected code is its written code until the reading moves, since the reading cannot move in standby, so the wake presets it at once and the entry's slope job runs during the wake's preset. Every wake of the logic bench now presets 3 cycles after the request (`hop_chain`, `table_write_in_standby`). A wake requested before standby entry has finished its jobs still waits for its target's walk, as a hop does.
