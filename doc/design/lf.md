# Loop filter

The loop filter is a series R-C branch with a shunt ripple capacitor. R1 runs from VCTRL to `vc1`, C1 from `vc1` to ground and C2 from VCTRL to ground. The filter brings out `vc1` so that the DAC's preset buffer can drive C1 directly.

| port | direction | function |
|---|---|---|
| `vctrl` | in/out | pump output and regulator input |
| `vc1` | in/out | junction of R1 and C1, driven by the preset buffer |
| `vss` | supply | ground |

## Values

The values are the starting point of the loop budget (Kvco of about 8 GHz/V, N = 12, Icp = 28 µA). The loop's own bench may change them from the measured ring gain; they stand on the first three device lines of the block.

| element | typical | ss (×1.2) | ff (×0.8) | role |
|---|---|---|---|---|
| R1 | 2.5 kΩ | 3.0 kΩ | 2.0 kΩ | stabilising zero |
| C1 | 44 pF | 52.8 pF | 35.2 pF | integrating capacitor |
| C2 | 1.1 pF | 1.32 pF | 0.88 pF | ripple pole, C1/40 |

R1·C1 is 110 ns at typical, and the ripple pole sits at (C1 + C2)/(R1·C1·C2), which is 41 times the zero. R1 is scaled by `rscale` and the capacitors by `cscale`. The filter has no internal net, so it carries no wire load of its own.

## Verification

The filter is exercised by the charge-pump pulse bench (`make pulse-cp`, `python3 -m benches.cp --pulse`), which drives the real filter from the transistor pump at every corner. Its results are in the charge-pump design record. No bench of the filter alone is run, because it holds only ideal elements.
