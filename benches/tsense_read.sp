temperature sensor read through the comparator: the select moves to the sensor, then the comparator is clocked as
* the sar clocks it, a decision every two reference cycles; benches/tsense.py --read puts the corner's header and the
* sensor, comparator and filter after this title and sets the parameters below

.param level=0.46 tap_low=0.38 tap_high=0.3822

* the bench's own drivers, which stay nominal
.subckt driver in out vdd vss
Np1 mid in vdd vdd pmos_lvt nfin=2
Nn1 mid in vss vss nmos_lvt nfin=2
Np2 out mid vdd vdd pmos_lvt nfin=3
Nn2 out mid vss vss nmos_lvt nfin=3
Cw_mid mid vss {cwire}
.ends driver

* supply and the reference input as the dac's benches feed it
Vsupply vdd 0 {vdd}
Vreference vref_source 0 0.5
Rreference vref_source vref 100
Creference vref 0 2p
Cw_vref vref 0 {cwire}

* vctrl on the filter with its integrating node held at level, at the window end away from the reading, so that the
* comparator's input carries the most charge to the sensor when the select moves
Vhold vc1 0 {level}
Xlf vctrl vc1 0 lf

* the tap through the dac's source impedance, below the reading in even decisions and above it in odd ones; it
* moves 1 ns after each evaluation ends
Vtap tap_source 0 pulse({tap_low} {tap_high} 19n 100p 100p {8n-100p} 16n)
Rtap tap_source tap {80k*rscale}
Ctap tap 0 {40f*cscale}

* sense rises a reference cycle before the first evaluation; the clock is high for half a reference cycle every two
* cycles, swap low for the first six decisions and high from the reset phase after the sixth
Vsense sense_source 0 pwl(0 0 8n 0 8.02n {vdd})
Xsense sense_source sense vdd 0 driver
Vclock clock_source 0 pulse(0 {vdd} 16n 20p 20p {2n-20p} 8n)
Xclock clock_source clk vdd 0 driver
Vswap swap_source 0 pwl(0 0 58.5n 0 58.52n {vdd})
Xswap swap_source swap vdd 0 driver

* the sensor on the comparator's plus input, as in the analog top
Xtsense vctrl sense vdd vref sensor_out vdd 0 tsense
Xcmp sensor_out tap clk swap outp outn vdd 0 cmp
Nload_p 0 outp 0 0 nmos_lvt nfin=2
Nload_n 0 outn 0 0 nmos_lvt nfin=2
Cw_vctrl vctrl 0 {cwire}
Cw_tap tap 0 {cwire}
Cw_sense sense 0 {cwire}
Cw_clk clk 0 {cwire}
Cw_swap swap 0 {cwire}
Cw_sensor_out sensor_out 0 {cwire}
Cw_outp outp 0 {cwire}
Cw_outn outn 0 {cwire}

* vctrl starts at level, and the sr latch in one state, which the first decision overwrites
.ic v(vctrl)={level} v(outp)=0 v(outn)={vdd}

.control
option method=trap xmu=0.45 abstol=1e-13 vntol=1e-7 gmin=1e-14
save v(sensor_out) v(xtsense.sensor) v(vctrl) v(outp) v(outn) v(tap)
tran 1p 112n 0 5p
* the sensor node before the select moves, and the input and the decision at each evaluation: the input 5 ps
* before the clock rises, the decision 0.2 ns before it falls
meas tran sensor_before find v(xtsense.sensor) at=7.9n
meas tran vctrl_before find v(vctrl) at=7.9n
meas tran vctrl_after find v(vctrl) at=15.9n
echo "sensor_before_v = $&sensor_before"
echo "vctrl_before_v = $&vctrl_before"
echo "vctrl_after_v = $&vctrl_after"

meas tran input0 find v(sensor_out) at=15.995n
meas tran decision0 find v(outp) at=17.8n
echo "input0_v = $&input0"
echo "decision0_v = $&decision0"
meas tran input1 find v(sensor_out) at=23.995n
meas tran decision1 find v(outp) at=25.8n
echo "input1_v = $&input1"
echo "decision1_v = $&decision1"
meas tran input2 find v(sensor_out) at=31.995n
meas tran decision2 find v(outp) at=33.8n
echo "input2_v = $&input2"
echo "decision2_v = $&decision2"
meas tran input3 find v(sensor_out) at=39.995n
meas tran decision3 find v(outp) at=41.8n
echo "input3_v = $&input3"
echo "decision3_v = $&decision3"
meas tran input4 find v(sensor_out) at=47.995n
meas tran decision4 find v(outp) at=49.8n
echo "input4_v = $&input4"
echo "decision4_v = $&decision4"
meas tran input5 find v(sensor_out) at=55.995n
meas tran decision5 find v(outp) at=57.8n
echo "input5_v = $&input5"
echo "decision5_v = $&decision5"
meas tran input6 find v(sensor_out) at=63.995n
meas tran decision6 find v(outp) at=65.8n
echo "input6_v = $&input6"
echo "decision6_v = $&decision6"
meas tran input7 find v(sensor_out) at=71.995n
meas tran decision7 find v(outp) at=73.8n
echo "input7_v = $&input7"
echo "decision7_v = $&decision7"
meas tran input8 find v(sensor_out) at=79.995n
meas tran decision8 find v(outp) at=81.8n
echo "input8_v = $&input8"
echo "decision8_v = $&decision8"
meas tran input9 find v(sensor_out) at=87.995n
meas tran decision9 find v(outp) at=89.8n
echo "input9_v = $&input9"
echo "decision9_v = $&decision9"
meas tran input10 find v(sensor_out) at=95.995n
meas tran decision10 find v(outp) at=97.8n
echo "input10_v = $&input10"
echo "decision10_v = $&decision10"
meas tran input11 find v(sensor_out) at=103.995n
meas tran decision11 find v(outp) at=105.8n
echo "input11_v = $&input11"
echo "decision11_v = $&decision11"
meas tran sensor_after find v(xtsense.sensor) at=111.9n
echo "sensor_after_v = $&sensor_after"
rusage trantime tranpoints
echo coctile_run_complete
.endc
.end
