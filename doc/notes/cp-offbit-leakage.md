# Charge pump: off cells leaked into VCTRL at the slow hot corner

At code 1 the UP current at ss, 125 °C, was 10% above the DN current. The unused cells keep their steering switches on the same UP and DN lines as the used cell, so the off-state leakage of their sources reaches VCTRL. With LVT sources that leakage was about 2 nA a fin, and 120 off PMOS fins added about 0.2 µA to a 2 µA cell. The sources, sinks and every device biased from the same gate lines were changed to RVT, which leaks about 0.36 nA a fin (PMOS) and 0.1 nA a fin (NMOS) at that corner.
