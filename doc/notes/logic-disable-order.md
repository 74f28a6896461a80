# Logic: disable stopped the ring before the pump and the divider

The register case cleared CTRL.enable during start-up, and the bench's order check failed: `ring_en`, `reg_en` and `cp_en` fell on the same edge while the PFD was already in reset but the ring was still running.

Enable low sent the sequencer straight to its off state, whose drive has every block off, so a disable skipped the order of standby entry.

A disable now passes through the two standby-entry steps (pump off with the PFD in reset, then the divider in reset) before the off state.
