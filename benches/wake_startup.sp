wake start-up from settled standby, the pump on through it, the regulator, the rail and the ring
* benches/wake.py puts the corner's header, the blocks, the kit cell and the bench drivers after this title and
* sets the parameters below

.param supply=1
.param level=0.39
.param band0=0 band1=0 band2=0
.param icp0=0 icp1=0 icp2=0 icp3=0 icp4=0
.param edge=0.5n
.param tstop=60n tstep=5p
.csparam tstop={tstop}
.csparam tstep={tstep}

* supply and bias input through its source impedance
Vsupply vdd 0 {vdd*supply}
Iibias vdd ibias 10u
Ribias vdd ibias 10meg
Cibias ibias 0 {100f*cscale}

* static levels through 1 kohm: codes kept from standby
Vhigh high_source 0 {vdd*supply}
Rhigh high_source high 1k
Rlow low 0 1k
Vband0 band0_source 0 {band0*vdd*supply}
Rband0 band0_source band0 1k
Vband1 band1_source 0 {band1*vdd*supply}
Rband1 band1_source band1 1k
Vband2 band2_source 0 {band2*vdd*supply}
Rband2 band2_source band2 1k
Vicp0 icp0_source 0 {icp0*vdd*supply}
Ricp0 icp0_source icp0 1k
Vicp1 icp1_source 0 {icp1*vdd*supply}
Ricp1 icp1_source icp1 1k
Vicp2 icp2_source 0 {icp2*vdd*supply}
Ricp2 icp2_source icp2 1k
Vicp3 icp3_source 0 {icp3*vdd*supply}
Ricp3 icp3_source icp3 1k
Vicp4 icp4_source 0 {icp4*vdd*supply}
Ricp4 icp4_source icp4 1k

* the pump stays on through standby, and the logic's request cycle raises reg_en; the ring runs from the rail
Vwake wake 0 pwl(0 0 {edge} 0 {edge+20p} {vdd*supply})
Xdrive_reg wake reg_en vdd 0 driver

* vctrl held on the filter at the level that the preset run leaves at the release, as the preset buffer holds it
Vcontrol control_source 0 {level}
Rcontrol control_source vctrl {100*rscale}
Xlf vctrl vc1 0 lf

* the detector stays in reset through the wake and holds up and dn low and their complements high
Xcp low high low high vctrl ibias icp0 icp1 icp2 icp3 icp4 high vbn vdd 0 cp
Xreg vctrl vreg vbn reg_en vdd 0 reg
Xring vreg band0 band1 band2 outp outn 0 ring
Xbuf outp outn clkout clkdiv vdd 0 buf
Cw_vctrl vctrl 0 {cwire}
Cw_outp outp 0 {cwire}
Cw_outn outn 0 {cwire}

* tile clock load, a BUFx12f input and 10 fF of wire; the divider's clock pins stand in as their charge, so the two
* phases' loads differ as they do in the ip, and the ring starts from that
Xtile 0 vdd clkout tile BUFx12f_ASAP7_75t_R
Cwire_tile clkout 0 {10f*cscale}
Ctile tile 0 20f
Cw_clkdiv clkdiv 0 {cwire}
* the divider's clock pins in reset take 0.86 fF of charge a swing at tt, 0.73 to 0.77 at ss and 1.02 to 1.05 at ff
* (benches/div_clock_load.sp); on its wire alone the divider's edge had no load, and on the default charge tolerance
* the run stopped with a time step too small as the ring started
Cdivider_clock clkdiv 0 0.86f

* the start-up times are no charge balance, so the run keeps ngspice's default charge tolerance
* (doc/notes/wake-short-runs.md)
.options method=trap itl1=1000 rshunt=1e10
.nodeset v(ibias)=0.22 v(vbn)=0.21 v(vreg)=0.1

.control
save v(reg_en) v(vbn) v(vreg) v(vctrl) v(outp) v(outn) v(xcp.dump)
tran $&tstep $&tstop 0 $&tstep
wrdata startup.txt v(reg_en) v(vbn) v(vreg) v(vctrl) v(outp) v(outn) v(xcp.dump)
rusage totiter traniter tranpoints
echo coctile_run_complete
.endc
.end
