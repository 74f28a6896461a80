temperature sensor, its reading and the off select gate's leak onto vctrl at an operating point
* benches/tsense.py puts the corner's header and the sensor after this title and sets the parameters below

.param supply=1 level=0.39

* supply, enable and the reference input through the soc's buffer and wiring, as the dac's benches feed it
Vsupply vdd 0 {vdd*supply}
Ven en 0 {vdd*supply}
Vreference vref_source 0 0.5
Rreference vref_source vref 100
Creference vref 0 2p
Cw_vref vref 0 {cwire}

* the sensor on out with sense high, then vctrl held at level with sense low
Vsense sense 0 {vdd*supply}
Vctrl vctrl 0 {level}
Xtsense vctrl sense en vref out vdd 0 tsense
Cw_out out 0 {cwire}

.control
op
let reading = v(out)
let supply_current = -i(vsupply)
let reference_current = -i(vreference)
echo "reading_v = $&reading"
echo "supply_current_a = $&supply_current"
echo "reference_current_a = $&reference_current"
* the current that the select puts into vctrl's source is the leak onto vctrl
alter vsense dc=0
op
let leak = i(vctrl)
let selected = v(out)
echo "vctrl_leak_a = $&leak"
echo "vctrl_selected_v = $&selected"
echo coctile_run_complete
.endc
.end
