# Settling: a short preset pulls the filter down

The ten-cycle transistor run was first started with the loop deck's preset through the DAC's buffer cut to 8 ns. VCTRL and `vc1` started at the tap of code 36 (0.400 V) by initial condition, and the buffer, starting with the supply ramp, pulled both about 40 mV down (`vc1` at 0.362 V by 9 ns). The ring was at 2.54 GHz when the loop was released, and the feedback periods ran from 4.70 ns down to 4.01 ns over the ten cycles, so the run was far from lock. The buffer needs most of its 60 ns preset to bring the filter back after a start from zero. The ten-cycle run now keeps the buffer off (`preset` low) and starts VCTRL, `vc1` and VREG at the lock level by initial condition, which the filter then holds because the pump is off until the release.

With the buffer off and the release at 13 ns, VCTRL held 0.399 V but VREG sagged from 0.392 V to 0.369 V over the first 11 ns and the ring was at 2.60 GHz at the release. The regulator's amplifier has no tail current until `vbn` comes up through its 10 ns low-pass after the start from zero, so the rail capacitor alone fed the ring. VREG was back within 2 mV of VCTRL by about 21 ns, and the release was moved to the reference edge at 33 ns.
