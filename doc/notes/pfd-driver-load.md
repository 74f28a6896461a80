# PFD: drivers sized for two gates, loaded by the pump's switch array

The first detector's drivers (one inverter of four PMOS and three NMOS fins after the pass gate and after the state inverter) were sized for the bench's stand-in load of two nfin=2 gates on each output. Every pump cell's steering switches hang on `up`, `upb`, `dn` and `dnb` whatever the code, 62 fins of SLVT gate on each line. On that load, with pump code 31, the same detector at tt gave an up/upb crossing skew of 4.4 ps and a dn/dnb skew of 3.3 ps, over the 3 ps line, a UP/DN skew of 2.2 ps, reset pulses of 51.2 ps on up and 53.5 ps on dn, and output edges of 7 to 11 ps from 20 to 80%. At code 9, the loop's lock code at tt, the pair skews were 4.0 and 3.6 ps and the UP/DN skew 2.8 ps. These runs used the bench deck `benches/pfd.sp` with the `blocks/pfd.sp` of commit fbde7be, at tt 25 °C (schematic).

Two sizings failed on the way, each tried at tt 25 °C in the same deck with a netlist written by hand and not kept.

- A single larger driver, 8p/6n behind a two-fin pass gate and a five-fin state inverter, or 12p/9n behind three and six fins. The edge cell's `b` node then carried the drivers' gates: the reset pulse grew to 55.2 / 56.9 ps and 59.2 / 61.0 ps, the UP and DN widths differed by 1.7 and 1.8 ps, and the dn/dnb skew stayed at 2.6 ps.
- A taper of three inverters (4p/3n, 8p/6n, 16p/12n) behind the first design's one-fin pass gate and three-fin state inverter. The edges came to about 3 ps and the UP/DN skew to 0.9 ps, but both true outputs crossed 1 to 2 ps after their complements (dn/dnb 2.6 ps). Weak ties of two or three fins on the second stages cut that to 2.0 to 2.2 ps, not further, and with 16p/14n drivers the reset pulse at ff −40 °C was 40.3 ps against the 40 ps limit.

The causes were three. Once the pass gate and the state inverter drive equal first stages, the pass gate is the slower of the two; a two-fin pass gate alone overshot and put the true outputs 1 to 2 ps ahead. The dn lines drive NMOS switch gates, whose channel charge slows the line's falling edge, so with 12 to 14 fins pulling down dn fell 1.7 to 2.2 ps after dnb rose, while the up lines, on PMOS gates, need the stronger pull-up that they already have. On the real load the taper left the up pulse 1 to 1.5 ps shorter at tt than the 54.0 ps recorded on the stand-in, where the ff −40 °C pulse had had only 1.5 ps of room.

The detector now has the two-fin pass gate with a four-fin state inverter, the three-inverter taper on every output with 16 fins pulling down on dn and dnb (12 on up and upb), two-fin ties on the second stages, and five fins in place of four in the reset delay's second inverter. Its figures at every corner and temperature end are in `doc/design/pfd.md`.
