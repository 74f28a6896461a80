# Loop: `make lock-point` stopped before its first run

`make lock-point` failed at once with "unrecognized arguments: -1.0324e-3": argparse takes a negative number in exponent form for an option, so `--ring-current 3.7186e-3 -1.0324e-3` gave the option one value and left the second. The target now writes the ring current's two coefficients in plain decimals (0.0037186 −0.0010324), which argparse reads as numbers; it then ran at tt (`lock_point_ps` = 2.762, the design record of the temperature sensor).
