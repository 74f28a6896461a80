# Charge pump: the dump follower takes tens of nanoseconds to wake

At ff, −40 °C, with code 31 the first window plateau (VCTRL at 0.32 V, 30 ns long) read 9% UP/DN mismatch and a dump node 41 mV below VCTRL. The currents were right in a DC operating point at the same bias, so the error came from the start. In standby the first-stage output of the follower is pulled to the supply, and on wake the 10 µA tail must slew the 1 pF Miller capacitor by about 0.3 V, which takes about 30 ns, while the dump node sags by up to 270 mV. Until the dump node is back, the replica trim compares against a wrong level. The first plateau was lengthened to 60 ns and the bench now prints the start-up time (`startup_ns`), measured from `en` rising until the held current is within 1% and the dump node within 5 mV of VCTRL. The architecture's wake sequence presets the filter for 60 ns with the PFD in reset, which covers this time only if the pump is enabled at the start of the preset.
