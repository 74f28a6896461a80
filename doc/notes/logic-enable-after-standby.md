# Logic: an enable after a disable in standby took the wake's path

A wake's request raises `preset` with the regulator and is followed by the 16 wake cycles, and the sequencer marks a wake by the reason it sets as it leaves standby. Enable low in standby goes straight to the off state and kept that reason, so the request after enable high took the wake's path: on the logic that still held the filter with the buffer in standby, `disable_from_standby` read a preset of 17 cycles after the enable (the request cycle under `preset` from the old code, then the wake cycles) where a request after the start-up presets for 15.

The pump and the DAC are off in the off state, so the request after an enable is no wake from standby. The exit from the off state now clears the reason, and the request after an enable presets for 15 cycles as after reset (`disable_from_standby`, with the buffer holding in standby and with it parked alike).
