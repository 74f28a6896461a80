regulator closed-loop response with its rail capacitor and a ring stand-in
* benches/reg.py puts the corner's header and the blocks after this title and sets the parameters below

.param level=0.39
.param load=0.5m
.param exponent=3

* supplies, the regulator on its own
Vsupply vdd 0 {vdd}
Vregulator vdd_reg 0 {vdd}
Venable enable_source 0 {vdd}
Renable enable_source en 1k

* the pump makes vbn from its 10 uA bias input, from a source with 10 Mohm and 100 fF; its switches are off
Ibias vdd ibias 10u
Rbias_source vdd ibias 10meg
Cibias ibias 0 {100f*cscale}
Xcp 0 vdd 0 vdd vctrl ibias 0 0 0 0 0 vdd vbn vdd 0 cp

* control voltage through the filter's source resistance, with a unit ac drive
Vcontrol control_source 0 dc {level} ac 1
Rcontrol control_source vctrl {100*rscale}

* the ring stands in as a current that draws load at level and rises as the power exponent of vreg, which gives
* its small-signal conductance, exponent times load over level (3 to 4 in the ring's own runs)
Xreg vctrl vreg vbn en vdd_reg 0 reg
Bring vreg 0 I={load}*pow(max(v(vreg), 0)/{level}, {exponent})

.control
op
let vreg_dc = v(vreg)
print vreg_dc
ac dec 40 1meg 20g
let response_real = real(v(vreg)/v(vctrl))
let response_imag = imag(v(vreg)/v(vctrl))
wrdata regulator_ac.txt response_real response_imag
echo coctile_run_complete
.endc
.end
