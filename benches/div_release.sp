divider releases at phases stepped across one clk cycle
* the corner's models and the div and pfd subcircuits are included after this title line

.param ratio=12
.param period=333.333p
.param releases=5
.param first_phase=0
.param hold_cycles=4
.param low_cycles={2 * ratio + 3}
.param edge=20p
* each release lands 1/releases of a cycle later on the clk grid than the one before
.param spacing={(low_cycles + hold_cycles) * period + period / releases}
.param first_release={(hold_cycles + 0.5 + first_phase) * period}
.param stop={first_release + (releases - 1) * spacing + low_cycles * period}

.subckt driver in out vdd vss
Np1 middle in vdd vdd pmos_lvt nfin=2
Nn1 middle in vss vss nmos_lvt nfin=2
Np2 out middle vdd vdd pmos_lvt nfin=6
Nn2 out middle vss vss nmos_lvt nfin=4
Cw_middle middle vss {cwire}
.ends driver

* supplies
Vsupply vdd 0 {vdd}
Vdivider vdd_div 0 {vdd}

* clk rises half a period after every whole period; rst falls at first_release and then once every spacing,
* and stays low for low_cycles
Vclk clk_source 0 pulse(0 {vdd} {period / 2 - edge / 2} {edge} {edge} {period / 2 - edge} {period})
Xclk_driver clk_source clk vdd 0 driver
Vrst rst_source 0 pulse({vdd} 0 {first_release - edge / 2} {edge} {edge} {low_cycles * period} {spacing})
Xrst_driver rst_source rst vdd 0 driver

* ratio bits
Vr0 r0_source 0 {vdd * (ratio - 2 * floor(ratio / 2))}
Vr1 r1_source 0 {vdd * (floor(ratio / 2) - 2 * floor(ratio / 4))}
Vr2 r2_source 0 {vdd * (floor(ratio / 4) - 2 * floor(ratio / 8))}
Vr3 r3_source 0 {vdd * (floor(ratio / 8) - 2 * floor(ratio / 16))}
Xr0_driver r0_source r0 vdd 0 driver
Xr1_driver r1_source r1 vdd 0 driver
Xr2_driver r2_source r2 vdd 0 driver
Xr3_driver r3_source r3 vdd 0 driver

* the divider and the pfd input it drives, the reference input idle
Xdiv clk rst r0 r1 r2 r3 fb vdd_div 0 div
Xpfd 0 fb rst up upb dn dnb vdd 0 pfd
Cw_clk clk 0 {cwire}
Cw_rst rst 0 {cwire}
Cw_fb fb 0 {cwire}

* the divider has no operating point at -40 C (see the note on the ff operating point), so the run starts
* from zero with rst high and settles for hold_cycles before the first release
.options method=trap
.tran 1p {stop} 0 2p uic
.control
save v(clk) v(rst) v(fb) i(vdivider)
run
wrdata release.txt v(clk) v(rst) v(fb) i(vdivider)
echo coctile_run_complete
.endc
.end
