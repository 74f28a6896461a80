# Logic: start-calibration command lost under manual override

In the register case a start-calibration command written while manual override was set and the sequencer was still in start-up did nothing: the sequencer ended start-up in idle, and no calibration failure was reported for the dead ring.

One flag served both the calibration after reset and the commanded one, and start-up cleared it whenever override was set, because override only skips the calibration after reset.

A commanded calibration now has its own flag. Start-up calibrates if a command is pending, or after reset without override, and clears both.
