wake through the release, the analog top from settled standby with the pump and the dac on and the buffer parked
* benches/wake_release.py puts the corner's header, the blocks, the analog top, the kit cells, the bias source and
* the bench drivers after this title and sets the parameters below

* held is the code on the dac through standby, d the target entry's code that the request cycle loads
.param held0=0 held1=0 held2=0 held3=0 held4=0 held5=0
.param d0=0 d1=0 d2=0 d3=0 d4=0 d5=0
.param band0=0 band1=0 band2=0
.param icp0=0 icp1=0 icp2=0 icp3=0 icp4=0
.param vctrl_start=0.39 vc1_start=0.39
.param period=4n first=1n standby=1 request=1 wake=16 after=20.5 delay=30p
.param tstep=4p
.param enable={first+standby*period+delay}
.param release={enable+(request+wake)*period}
.param tstop={release-delay+after*period}
.csparam tstop={tstop}
.csparam tstep={tstep}

* supply, bias and reference input
Vdd vdd 0 {vdd}
Vaux aux 0 {vdd}
Xbias ibias vdd 0 bias_source
Vreference vref_source 0 0.5
Rreference vref_source vref 100
Creference vref 0 2p

* reference at 250 mhz throughout
Vclock clock_source 0 pulse(0 {vdd} {first} 20p 20p {period/2-20p} {period})
Xclock clock_source ref aux 0 driver

* static levels through 1 kohm: pump and dac enabled, presetc1 low, comparator idle on vctrl, divider at n = 12
Vhigh high_source 0 {vdd}
Rhigh high_source high 1k
Rlow low 0 1k
Vband0 band0_source 0 {band0*vdd}
Rband0 band0_source band0 1k
Vband1 band1_source 0 {band1*vdd}
Rband1 band1_source band1 1k
Vband2 band2_source 0 {band2*vdd}
Rband2 band2_source band2 1k
Vicp0 icp0_source 0 {icp0*vdd}
Ricp0 icp0_source icp0 1k
Vicp1 icp1_source 0 {icp1*vdd}
Ricp1 icp1_source icp1 1k
Vicp2 icp2_source 0 {icp2*vdd}
Ricp2 icp2_source icp2 1k
Vicp3 icp3_source 0 {icp3*vdd}
Ricp3 icp3_source icp3 1k
Vicp4 icp4_source 0 {icp4*vdd}
Ricp4 icp4_source icp4 1k

* the request cycle loads the target code in place of the held one
Vd0 d0_source 0 pwl(0 {held0*vdd} {enable} {held0*vdd} {enable+20p} {d0*vdd})
Rd0 d0_source d0 1k
Vd1 d1_source 0 pwl(0 {held1*vdd} {enable} {held1*vdd} {enable+20p} {d1*vdd})
Rd1 d1_source d1 1k
Vd2 d2_source 0 pwl(0 {held2*vdd} {enable} {held2*vdd} {enable+20p} {d2*vdd})
Rd2 d2_source d2 1k
Vd3 d3_source 0 pwl(0 {held3*vdd} {enable} {held3*vdd} {enable+20p} {d3*vdd})
Rd3 d3_source d3 1k
Vd4 d4_source 0 pwl(0 {held4*vdd} {enable} {held4*vdd} {enable+20p} {d4*vdd})
Rd4 d4_source d4 1k
Vd5 d5_source 0 pwl(0 {held5*vdd} {enable} {held5*vdd} {enable+20p} {d5*vdd})
Rd5 d5_source d5 1k

* the request cycle raises reg_en and preset a clock-to-output delay after its reference edge, and the release
* takes preset, pfd_rst and div_rst low together after the edge that ends the wake cycles, each through its own
* driver
Vwake wake_source 0 pwl(0 0 {enable} 0 {enable+20p} {vdd})
Xdrive_reg wake_source reg_en aux 0 driver
Vpreset preset_source 0 pwl(0 0 {enable} 0 {enable+20p} {vdd} {release} {vdd} {release+20p} 0)
Xdrive_preset preset_source preset aux 0 driver
Vrelease release_source 0 pwl(0 {vdd} {release} {vdd} {release+20p} 0)
Xdrive_pfd release_source pfd_rst aux 0 driver
Xdrive_div release_source div_rst aux 0 driver

* the analog top; the comparator's unused output carries its wire
Xip ref vref ibias clkout band0 band1 band2 d0 d1 d2 d3 d4 d5 high preset low icp0 icp1 icp2 icp3 icp4 high
+ reg_en pfd_rst div_rst low low high high low low low cmp_out fb vdd 0 coctile
Cw_cmp_out cmp_out 0 {cwire}
Cw_fb fb 0 {cwire}

* the held nodes where standby left them, floating behind the parked buffer: the operating point holds them there
* and the run frees them
.ic v(xip.vctrl)={vctrl_start} v(xip.vc1)={vc1_start}

* tile clock load, a BUFx12f input and 10 fF of wire
Xtile 0 aux clkout tile BUFx12f_ASAP7_75t_R
Cwire_tile clkout 0 {10f*cscale}
Ctile tile 0 20f

* the loop decks' charge tolerance paces the step through the detector's edges; the standby operating point takes
* more than the default 100 newton iterations and 10 gohm on every node for the divider at -40 c, as in the whole
* wake without the release (doc/notes/div-ff-operating-point.md)
.options method=trap chgtol=1e-18 itl1=1000 rshunt=1e10
.nodeset v(xip.vreg)=0.08

.control
save v(ref) v(fb) v(reg_en) v(preset) v(xip.vctrl) v(xip.vc1) v(xip.tap) v(xip.vreg) v(xip.vbn) v(clkout)
tran $&tstep $&tstop 0 $&tstep
wrdata release.txt v(ref) v(fb) v(reg_en) v(preset) v(xip.vctrl) v(xip.vc1) v(xip.tap) v(xip.vreg) v(xip.vbn) v(clkout)
rusage totiter traniter tranpoints
echo coctile_run_complete
.endc
.end
