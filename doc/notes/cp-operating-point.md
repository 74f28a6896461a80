# Charge pump bench: operating point and first steps failed to converge

Several forms of the window deck stopped in ngspice with "timestep too small", reported on a node of a kit inverter that drives the static logic levels. A deck that held six or fourteen pump copies failed the operating point at ff, −40 °C, while the same pump alone converged. With one pump a deck, the operating point still failed at ff for some codes, and at tt the run stopped 0.2 ns after `en` rose. Three causes were found and fixed. The ideal 10 µA source drove the `ibias` pin with nothing but device capacitance on it, so the pin's voltage jumped while the enable gate changed over; the benches now place 2 fF of wire on the pin. In standby the dump and replica nodes were held by nothing but leakage, which left the operating point ill-conditioned at −40 °C. The replica node is now held low in standby and the dump node is tied to VCTRL, and the benches give `.nodeset` guesses for the static logic levels, the enable and the dump node. Holding the dump node low was tried and removed, because it lengthened the wake-up of the smallest codes to more than 50 ns. Each code and direction is also run as its own deck, two at a time.
