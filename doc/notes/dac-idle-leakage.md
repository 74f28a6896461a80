# DAC: the idle output leaked 37 nA into the filter at 125 °C

With `en` high and the buffer idle (`preset` and `presetc1` low), the buffer's output node `out` had no drive: its 40-fin output devices are off and the switches to `vc1` and VCTRL are open. It floated to where the output devices' leakage balanced, 0.58 to 0.63 V at 125 °C, within 0.09 V of the supply. The PMOS halves of the 96-fin `vc1` switch and the 16-fin VCTRL switch, whose gates sit at the supply, were then barely off, and passed that leakage into the filter: 37.1 nA at tt, 37.9 nA at ss and 33.9 nA at ff at 125 °C, code 6 (`python3 -m benches.dac --idle --corner C --temp 125` on the DAC of commit fbde7be, schematic), 31 nA of it into `vc1`. In lock the pump must take that out every reference cycle, so the loop locks with the feedback early by current × 4 ns / Icp: −6.9 ps at ss 125 °C with its 22.0 µA, and up to −13.8 ps at the loop's lowest pump current. At 25 °C and −40 °C `out` sat lower and the current was under 0.2 nA.

Stacking a second off device under each output device (LVT, RVT or SRAM, 40 fins) cut the current only to 23, 11 and 6 nA at ss 125 °C, because `out` still floated to 0.52 to 0.57 V, where the switches leak. The leak is the switches' voltage, not the source of the current.

The fix holds `out` at the string's middle tap (`string31`, 0.389 V) through a one-fin transmission gate while `en` is high and the buffer is idle (`park = en and not run`). The output switches then see at most the 60 to 70 mV from the middle to the window's ends, with their gates 0.2 V or more beyond their sources, and the current into the filter is at most 0.85 nA at every corner and both temperature ends (`make dac-idle`, the design record of the DAC). Out's own leakage now flows into the string, which moves the taps at 125 °C by +0.5 to +0.95 mV against the unparked DAC's −0.6 to −0.7 mV, so every tap stays within 0.43 LSB of its value. With `en` low the park is off, so the standby state is unchanged.

The loop decks had a second, smaller path: they tied `en` to `preset`, so after the preset the string was cut, the taps sat near 0.05 V, and the comparator's off swap gates leaked VCTRL into the tap's path to ground, 2.0 nA at tt 25 °C (+0.45 ps). The logic holds `dac_en` high from the start-up to standby, so the loop decks now hold `en` high too.
