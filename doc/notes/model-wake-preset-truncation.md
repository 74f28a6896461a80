# Model: a wake at N = 7 from a table of 125 °C took 308 ns at ss −40 °C

With the drift rule, `wake_relock_ns` at ss −40 °C is 308 ns, over the specification's 300 ns, while every hop relocks within 244 ns. The worst wake is N = 7 with the table calibrated at 125 °C, both when it is written in standby and woken at the rule's corrected code and when it ran here and is woken at its own capture; both preset code 23 for a level at code 23.86. The run was `python3 -m benches.model --corner ss --temp -40` at commit 7f580b1, model figures from block runs and short wake runs of the schematic, with the stand-in temperature reading of the model's design record.

Most of the error is the SAR's truncation. The SAR keeps the highest code whose tap lies below VCTRL, so a capture lies up to one code below its level. At 125 °C the entry of N = 7 (band 2, pump code 7) was stored at code 24 for a level of 24.80, 0.80 code low; the rule moves it by −0.67 codes against the levels' −0.94 (its fixed-point arithmetic on the same run's parameter files by hand), 0.27 code short, and rounds to 23, and the capture at −40 °C truncates 23.86 to 23 as well. In that band, with the pump code calibrated at 125 °C, a code of preset error costs about 130 ns of wake. By hand from the same run's parameter files (`loopmodel.wake` with an ideal release, which the short runs' −0.01 LSB and −0.004% at ss −40 °C leave within a reference cycle), N = 7 wakes in 304 ns from code 23 and 176 ns from code 24, and every ratio of the 125 °C table wakes within 176 ns from the code nearest its level, against up to 304 ns from the code below it (292 ns at N = 9, 244 ns at N = 12).

The model is not changed, and no limit. A cure lies in the logic's capture: rounded to the nearest code, it would bound the error of both the stored code and the capture at half a code in place of one. At ss 125 °C the same cases take 268 ns (N = 10 written, preset error −1.65 codes), inside the row.
