# Charge pump: standby drew 57 µW and VCTRL leaked

The first standby run gave 57 µW at tt against about 7 µW expected from the `ibias` source alone, and VCTRL lost 17 nA at tt and 0.57 µA at ss. Pull-downs on the trim and follower tail nodes, added for convergence, met input devices whose gates floated high in standby, so current ran from the supply through the follower's mirror diode and the trim pair to ground. The floating dump node also drifted towards the supply, and the off SLVT VCTRL switches then carried the difference. The tail pull-downs were removed and a one-fin transmission gate ties the dump node to VCTRL while `en` is low. Standby now draws 7.0 µW at tt, and the VCTRL leakage is the leakage of the off sources and the follower's output PMOS (figures in the design record).
