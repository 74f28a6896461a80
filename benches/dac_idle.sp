dac idle on the loop filter, the current into vctrl and vc1 with the string on and the buffer off
* benches/dac.py puts the corner's header and the dac and cmp subcircuits after this title and sets the parameters below

.param level=0.3889
.param d0=1
.param d1=1
.param d2=1
.param d3=1
.param d4=1
.param d5=0

* supply, reference and code
Vsupply vdd 0 {vdd}
Vreference vref_source 0 0.5
Rreference vref_source vref 100
Creference vref 0 2p
Vd0 d0 0 {d0*vdd}
Vd1 d1 0 {d1*vdd}
Vd2 d2 0 {d2*vdd}
Vd3 d3 0 {d3*vdd}
Vd4 d4 0 {d4*vdd}
Vd5 d5 0 {d5*vdd}

* the filter's nodes held at the tap, their sources reading what the dac and the comparator put into them
Vvctrl vctrl 0 {level}
Vvc1 vc1 0 {level}
Xdac d0 d1 d2 d3 d4 d5 vdd 0 0 vctrl vc1 tap vref vdd 0 dac
Xcmp tap vctrl 0 0 cmp_outp cmp_outn vdd 0 cmp

* the operating point at -40 c stops at vref without it; 1 tohm to ground puts under a picoampere on a node
.options rshunt=1e12

.control
* a transient, because the buffer's output and the tree's nodes settle on leakage alone
tran 1n 3u 0 20n
meas tran vctrl_current avg i(vvctrl) from=2.5u to=3u
meas tran vc1_current avg i(vvc1) from=2.5u to=3u
meas tran out_level avg v(xdac.out) from=2.5u to=3u
meas tran tap_level avg v(tap) from=2.5u to=3u
print vctrl_current vc1_current out_level tap_level
echo coctile_run_complete
.endc
.end
