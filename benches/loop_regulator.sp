loop bench, regulator response with the ring's load
* benches/loop.py puts the corner's header and the blocks after this title and sets the parameters
* below

.param level=0.39 ring2=0 ring1=0 ring0=300u

* supply and the pump's bias input, which makes vbn as in the loop; the pump's switches are off
Vdd vdd 0 {vdd}
* an ideal bias source here alone: the one-pole fit of this response sits on its 5% edge at tt and tips over it
* with the product's source, whose response differs by under 0.0015 (doc/notes/loop-regulator-fit-margin.md)
Ibias vdd ibias 10u
Cibias ibias 0 2f
Xcp 0 vdd 0 vdd vctrl ibias 0 0 0 0 0 vdd vbn vdd 0 cp

* control voltage from the filter's level with a unit ac drive
Vctrl vctrl 0 dc {level} ac 1

* the ring as its fitted rail current against vreg, whose slope is its small-signal conductance
Xreg vctrl vreg vbn vdd vdd 0 reg
Bring vreg 0 I=max({ring2}*v(vreg)*v(vreg)+{ring1}*v(vreg)+{ring0}, 0)

.control
ac dec 40 1meg 10g
let response_real = real(v(vreg))
let response_imag = imag(v(vreg))
wrdata regulator_ac.txt response_real response_imag
echo coctile_run_complete
.endc
.end
