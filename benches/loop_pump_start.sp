loop bench, the pump's settled state at the lock level with the detector in reset
* benches/loop.py puts the corner's header, the blocks and the bias source after this title and sets the parameters
* below

.param level=0.39
.param code0=0 code1=0 code2=0 code3=0 code4=0

* supply and bias input as in the loop decks
Vdd vdd 0 {vdd}
Xbias ibias vdd 0 bias_source

* pump code and enable, static full-supply levels
Vcode0 icp0 0 {code0*vdd}
Vcode1 icp1 0 {code1*vdd}
Vcode2 icp2 0 {code2*vdd}
Vcode3 icp3 0 {code3*vdd}
Vcode4 icp4 0 {code4*vdd}

* the detector in reset holds up and dn low and their complements high, so both units steer into the dump node,
* and vctrl is held at the level where the loop starts
Xcp 0 vdd 0 vdd vctrl ibias icp0 icp1 icp2 icp3 icp4 vdd vbn vdd 0 cp
Vctrl vctrl 0 {level}

.control
op
print all
echo coctile_run_complete
.endc
.end
