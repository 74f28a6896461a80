standby entry, the sar capture of vctrl and the turn-off order on transistors from the locked loop
* benches/standby.py puts the corner's header, the blocks, the kit inverter and the bench drivers after this title,
* writes the logic's sources and the feedback from tests/cases/standby_sequence.txt into standby_sources.sp and
* sets the parameters below

.param level=0.39 ring_current=0.6m
.param period=4n first=2n tstep=5p tstop=170n
.param vref=0.5 reference_resistance=100 reference_decoupling=2p
.csparam tstep={tstep}
.csparam tstop={tstop}

* supplies; the bench's drivers and the logic's input load run from aux
Vdd vdd 0 {vdd}
Vaux aux 0 {vdd}

* bias input, 10 uA from a source with 10 Mohm of output resistance and 100 fF of pin and route
Ibias vdd ibias 10u
Rbias_source vdd ibias 10meg
Cbias_pin ibias 0 {100f*cscale}

* reference input of the dac, through the soc's buffer and wiring with local decoupling
Vreference vref_source 0 {vref}
Rreference vref_source vref {reference_resistance}
Creference vref 0 {reference_decoupling}
Cw_vref vref 0 {cwire}

* reference clock and feedback with 20 ps edges through the bench's drivers, their sources in standby_sources.sp
Xclock clock_source ref aux 0 driver
Xfb fb_source fb aux 0 driver

* the logic's outputs as the sequence gives them, each source the complement of its pin through a kit inverter;
* band and ring_en are not driven, because the ring is its rail current here and has no enable pin
.include standby_sources.sp
Xdrive_d0 0 aux d0_source d0 INVx2_ASAP7_75t_R
Xdrive_d1 0 aux d1_source d1 INVx2_ASAP7_75t_R
Xdrive_d2 0 aux d2_source d2 INVx2_ASAP7_75t_R
Xdrive_d3 0 aux d3_source d3 INVx2_ASAP7_75t_R
Xdrive_d4 0 aux d4_source d4 INVx2_ASAP7_75t_R
Xdrive_d5 0 aux d5_source d5 INVx2_ASAP7_75t_R
Xdrive_dac_en 0 aux dac_en_source dac_en INVx2_ASAP7_75t_R
Xdrive_preset 0 aux preset_source preset INVx2_ASAP7_75t_R
Xdrive_presetc1 0 aux presetc1_source presetc1 INVx2_ASAP7_75t_R
Xdrive_icp0 0 aux icp0_source icp0 INVx2_ASAP7_75t_R
Xdrive_icp1 0 aux icp1_source icp1 INVx2_ASAP7_75t_R
Xdrive_icp2 0 aux icp2_source icp2 INVx2_ASAP7_75t_R
Xdrive_icp3 0 aux icp3_source icp3 INVx2_ASAP7_75t_R
Xdrive_icp4 0 aux icp4_source icp4 INVx2_ASAP7_75t_R
Xdrive_cp_en 0 aux cp_en_source cp_en INVx2_ASAP7_75t_R
Xdrive_pfd_rst 0 aux pfd_rst_source pfd_rst INVx2_ASAP7_75t_R
Xdrive_div_rst 0 aux div_rst_source div_rst INVx2_ASAP7_75t_R
Xdrive_reg_en 0 aux reg_en_source reg_en INVx2_ASAP7_75t_R
Xdrive_cmp_clk 0 aux cmp_clk_source cmp_clk INVx2_ASAP7_75t_R
Xdrive_cmp_swap 0 aux cmp_swap_source cmp_swap INVx2_ASAP7_75t_R
Cw_d0 d0 0 {cwire}
Cw_d1 d1 0 {cwire}
Cw_d2 d2 0 {cwire}
Cw_d3 d3 0 {cwire}
Cw_d4 d4 0 {cwire}
Cw_d5 d5 0 {cwire}
Cw_dac_en dac_en 0 {cwire}
Cw_preset preset 0 {cwire}
Cw_presetc1 presetc1 0 {cwire}
Cw_icp0 icp0 0 {cwire}
Cw_icp1 icp1 0 {cwire}
Cw_icp2 icp2 0 {cwire}
Cw_icp3 icp3 0 {cwire}
Cw_icp4 icp4 0 {cwire}
Cw_cp_en cp_en 0 {cwire}
Cw_pfd_rst pfd_rst 0 {cwire}
Cw_reg_en reg_en 0 {cwire}
Cw_cmp_clk cmp_clk 0 {cwire}
Cw_cmp_swap cmp_swap 0 {cwire}
* the divider's reset input, a kit inverter's gate in place of the divider, whose feedback the source stops
Xdivider_input 0 aux div_rst divider_input INVx2_ASAP7_75t_R
Cw_div_rst div_rst 0 {cwire}

* detector, pump, filter and regulator at the lock point
Xpfd ref fb pfd_rst up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb vctrl ibias icp0 icp1 icp2 icp3 icp4 cp_en vbn vdd 0 cp
Xlf vctrl vc1 0 lf
Xreg vctrl vreg vbn reg_en vdd 0 reg
* the ring as its rail current, rising as the cube of vreg as the ring's own currents do over the window
Bring vreg 0 I={ring_current}*pow(max(v(vreg), 0)/{level}, 3)

* dac and comparator on vctrl, the comparator through the temperature sensor's select, held low, and its output
* loaded by the logic's input
Xdac d0 d1 d2 d3 d4 d5 dac_en preset presetc1 vctrl vc1 tap vref vdd 0 dac
Xtsense vctrl 0 dac_en vref cmp_inp vdd 0 tsense
Xcmp cmp_inp tap cmp_clk cmp_swap cmp_outp cmp_outn vdd 0 cmp
Xlogic_input 0 aux cmp_outp logic_input INVx2_ASAP7_75t_R
Cw_vctrl vctrl 0 {cwire}
Cw_vc1 vc1 0 {cwire}
Cw_tap tap 0 {cwire}
Cw_cmp_inp cmp_inp 0 {cwire}
Cw_vreg vreg 0 {cwire}
Cw_cmp_outp cmp_outp 0 {cwire}
Cw_cmp_outn cmp_outn 0 {cwire}

* locked state for the operating point: the filter and the rail at the plant's level, the detector idle, the
* latch holding the sequence's first decision; the idle preset buffer's output and sense nodes float, and without
* their levels the operating point is not found
.param latch=0
.ic v(vctrl)={level} v(vc1)={level} v(vreg)={level}
.ic v(xdac.out)={level} v(xdac.sense)={level}
.ic v(cmp_outp)={latch*vdd} v(cmp_outn)={(1-latch)*vdd}
.ic v(xpfd.up_a)={vdd} v(xpfd.up_b)={vdd} v(xpfd.dn_a)={vdd} v(xpfd.dn_b)={vdd}
* at ff, -40 C the run stopped 22 ns in with a time step too small inside the kit inverter that drives d0, a Newton
* failure at an edge; with the loop decks' charge tolerance the truncation-error control paces the edges and it runs
.options method=trap chgtol=1e-18 klu

.control
save v(ref) v(fb) v(up) v(dn) v(vctrl) v(vc1) v(vreg) v(vbn) v(tap) v(cmp_outp) v(cmp_outn) v(cp_en) v(pfd_rst) v(div_rst) v(reg_en) v(cmp_clk)
tran $&tstep $&tstop 0 $&tstep
wrdata entry.txt v(ref) v(fb) v(up) v(dn) v(vctrl) v(vc1) v(vreg) v(vbn) v(tap) v(cmp_outp) v(cmp_outn) v(cp_en) v(pfd_rst) v(div_rst) v(reg_en) v(cmp_clk)
rusage trantime tranpoints
echo coctile_run_complete
.endc
.end
