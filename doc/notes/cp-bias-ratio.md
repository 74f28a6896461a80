# Charge pump: unit current came out 8% high

The first cut gave 2.17 to 2.29 µA a unit instead of 2 µA. Both mirrors in the bias chain copy into devices whose drain sits higher than their diode's (the PMOS copy into the NMOS diode, and the NMOS sinks at VCTRL against a diode at about 0.28 V), and channel-length modulation adds a few percent at each step. The NMOS pump diode was given an eleventh fin, which brings the unit to 1.98 µA at tt. The replica trim makes the PMOS side follow the NMOS side, so only this one ratio sets the absolute current.
