# Logic: an enable after a disable in standby woke as from a held filter

With the hold of standby, a wake's request keeps `preset` high and is followed by the 16 wake cycles, and the sequencer marks a wake by the reason it sets as it leaves standby. Enable low in standby goes straight to the off state and kept that reason, so the request after enable high took the wake's path: `disable_from_standby` read a preset of 17 cycles after the enable (the request cycle under `preset` from the old code, then the wake cycles) where a request after the start-up presets for 15.

The pump and the DAC are off in the off state, so the filter is not held there and the request after an enable is no wake. The exit from the off state now clears the reason, and the request after an enable presets for 15 cycles as after reset (`disable_from_standby`).
