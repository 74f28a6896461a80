# Regulator bandwidth at light load

The ring draws only 0.19 mA at ss 125 °C with VCTRL at 0.32 V, against the 0.5 mA first estimate. In weak inversion the pass device's transconductance follows its current, and the closed-loop bandwidth fell to 28 to 38 MHz at that load. A standing load of 200 µA from VREG to ground, mirrored from vbn and turned off with the tail, keeps the pass current above 0.35 mA and brings the bandwidth to 84 MHz there.
