# Regulator tracking lost in the mirror

At ss 125 °C with the light load the first regulator sat 12 to 14 mV above VCTRL. The source-drain voltage of the mirror's output device equals the pass device's source-gate voltage, which was only 0.14 V there, so the mirror left saturation and the amplifier's gain fell to about 6. The mirror was widened to 160 fins so that it runs in weak inversion and stays saturated down to about 0.13 V, and the pass device was sized from the ring's measured current rather than the first 3 mA estimate, which keeps its source-gate voltage up at light load.
