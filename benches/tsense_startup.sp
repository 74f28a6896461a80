temperature sensor, its start-up from en
* benches/tsense.py puts the corner's header and the sensor after this title and sets the parameters below

.param supply=1 rise=100n tstop=8u
.csparam tstop={tstop}

* supply and the reference input as in the operating-point deck; en rises with a 20 ps edge
Vsupply vdd 0 {vdd*supply}
Ven en 0 pwl(0 0 {rise} 0 {rise+20p} {vdd*supply})
Vreference vref_source 0 0.5
Rreference vref_source vref 100
Creference vref 0 2p
Cw_vref vref 0 {cwire}

* the sensor on out
Vsense sense 0 {vdd*supply}
Vctrl vctrl 0 0.39
Xtsense vctrl sense en vref out vdd 0 tsense
Cw_out out 0 {cwire}

.options method=trap
.control
tran 1n $&tstop 0 2n
wrdata tsense_startup.txt v(out) i(vsupply)
rusage tranpoints
echo coctile_run_complete
.endc
.end
