standby power, every block in settled standby with its codes held and the reference running
* benches/standby.py puts the corner's header, the blocks, the kit cells and the bench drivers after this title and
* sets the codes and the logic's levels below from the last cycle of tests/cases/standby_sequence.txt

.param level=0.39
.param band0=1 band1=0 band2=0
.param icp0=0 icp1=1 icp2=0 icp3=1 icp4=0
.param d0=1 d1=1 d2=0 d3=0 d4=0 d5=1
.param ratio0=0 ratio1=0 ratio2=1 ratio3=1
.param dac_en=1 preset=0 presetc1=0 cp_en=1 reg_en=0 cmp_clk=0 cmp_swap=0 pfd_rst=1 div_rst=1
.param period=4n first=1n tstep=5p tstop=8.2n
.param vref=0.5 reference_resistance=100 reference_decoupling=2p
.csparam period={period}
.csparam first={first}
.csparam tstep={tstep}
.csparam tstop={tstop}

* each block on a supply source of its own; the bench's drivers and loads run from aux
Vpfd vdd_pfd 0 {vdd}
Vcp vdd_cp 0 {vdd}
Vreg vdd_reg 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vdiv vdd_div 0 {vdd}
Vdac vdd_dac 0 {vdd}
Vcmp vdd_cmp 0 {vdd}
Vtsense vdd_tsense 0 {vdd}
Vaux aux 0 {vdd}

* bias input, 10 uA from the supply through a source with 10 Mohm and 100 fF, into the pump's bias diode
Vbias vdd_bias 0 {vdd}
Ibias vdd_bias ibias 10u
Rbias_source vdd_bias ibias 10meg
Cbias_pin ibias 0 {100f*cscale}

* reference input of the dac, through the soc's buffer and wiring with local decoupling
Vreference vref_source 0 {vref}
Rreference vref_source vref {reference_resistance}
Creference vref 0 {reference_decoupling}
Cw_vref vref 0 {cwire}

* reference clock with 20 ps edges through the bench's driver, still running in standby
Vclock clock_source 0 pulse(0 {vdd} {first-10p} 20p 20p {period/2-20p} {period})
Xclock clock_source ref aux 0 driver

* the logic's outputs in settled standby, each source the complement of its pin through a kit inverter
Vband0 band0_source 0 {(1-band0)*vdd}
Vband1 band1_source 0 {(1-band1)*vdd}
Vband2 band2_source 0 {(1-band2)*vdd}
Vicp0 icp0_source 0 {(1-icp0)*vdd}
Vicp1 icp1_source 0 {(1-icp1)*vdd}
Vicp2 icp2_source 0 {(1-icp2)*vdd}
Vicp3 icp3_source 0 {(1-icp3)*vdd}
Vicp4 icp4_source 0 {(1-icp4)*vdd}
Vd0 d0_source 0 {(1-d0)*vdd}
Vd1 d1_source 0 {(1-d1)*vdd}
Vd2 d2_source 0 {(1-d2)*vdd}
Vd3 d3_source 0 {(1-d3)*vdd}
Vd4 d4_source 0 {(1-d4)*vdd}
Vd5 d5_source 0 {(1-d5)*vdd}
Vratio0 ratio0_source 0 {(1-ratio0)*vdd}
Vratio1 ratio1_source 0 {(1-ratio1)*vdd}
Vratio2 ratio2_source 0 {(1-ratio2)*vdd}
Vratio3 ratio3_source 0 {(1-ratio3)*vdd}
Vdac_en dac_en_source 0 {(1-dac_en)*vdd}
Vpreset preset_source 0 {(1-preset)*vdd}
Vpresetc1 presetc1_source 0 {(1-presetc1)*vdd}
Vcp_en cp_en_source 0 {(1-cp_en)*vdd}
Vreg_en reg_en_source 0 {(1-reg_en)*vdd}
Vcmp_clk cmp_clk_source 0 {(1-cmp_clk)*vdd}
Vcmp_swap cmp_swap_source 0 {(1-cmp_swap)*vdd}
Vpfd_rst pfd_rst_source 0 {(1-pfd_rst)*vdd}
Vdiv_rst div_rst_source 0 {(1-div_rst)*vdd}
Xdrive_band0 0 aux band0_source band0 INVx2_ASAP7_75t_R
Xdrive_band1 0 aux band1_source band1 INVx2_ASAP7_75t_R
Xdrive_band2 0 aux band2_source band2 INVx2_ASAP7_75t_R
Xdrive_icp0 0 aux icp0_source icp0 INVx2_ASAP7_75t_R
Xdrive_icp1 0 aux icp1_source icp1 INVx2_ASAP7_75t_R
Xdrive_icp2 0 aux icp2_source icp2 INVx2_ASAP7_75t_R
Xdrive_icp3 0 aux icp3_source icp3 INVx2_ASAP7_75t_R
Xdrive_icp4 0 aux icp4_source icp4 INVx2_ASAP7_75t_R
Xdrive_d0 0 aux d0_source d0 INVx2_ASAP7_75t_R
Xdrive_d1 0 aux d1_source d1 INVx2_ASAP7_75t_R
Xdrive_d2 0 aux d2_source d2 INVx2_ASAP7_75t_R
Xdrive_d3 0 aux d3_source d3 INVx2_ASAP7_75t_R
Xdrive_d4 0 aux d4_source d4 INVx2_ASAP7_75t_R
Xdrive_d5 0 aux d5_source d5 INVx2_ASAP7_75t_R
Xdrive_ratio0 0 aux ratio0_source ratio0 INVx2_ASAP7_75t_R
Xdrive_ratio1 0 aux ratio1_source ratio1 INVx2_ASAP7_75t_R
Xdrive_ratio2 0 aux ratio2_source ratio2 INVx2_ASAP7_75t_R
Xdrive_ratio3 0 aux ratio3_source ratio3 INVx2_ASAP7_75t_R
Xdrive_dac_en 0 aux dac_en_source dac_en INVx2_ASAP7_75t_R
Xdrive_preset 0 aux preset_source preset INVx2_ASAP7_75t_R
Xdrive_presetc1 0 aux presetc1_source presetc1 INVx2_ASAP7_75t_R
Xdrive_cp_en 0 aux cp_en_source cp_en INVx2_ASAP7_75t_R
Xdrive_reg_en 0 aux reg_en_source reg_en INVx2_ASAP7_75t_R
Xdrive_cmp_clk 0 aux cmp_clk_source cmp_clk INVx2_ASAP7_75t_R
Xdrive_cmp_swap 0 aux cmp_swap_source cmp_swap INVx2_ASAP7_75t_R
Xdrive_pfd_rst 0 aux pfd_rst_source pfd_rst INVx2_ASAP7_75t_R
Xdrive_div_rst 0 aux div_rst_source div_rst INVx2_ASAP7_75t_R
Cw_band0 band0 0 {cwire}
Cw_band1 band1 0 {cwire}
Cw_band2 band2 0 {cwire}
Cw_icp0 icp0 0 {cwire}
Cw_icp1 icp1 0 {cwire}
Cw_icp2 icp2 0 {cwire}
Cw_icp3 icp3 0 {cwire}
Cw_icp4 icp4 0 {cwire}
Cw_d0 d0 0 {cwire}
Cw_d1 d1 0 {cwire}
Cw_d2 d2 0 {cwire}
Cw_d3 d3 0 {cwire}
Cw_d4 d4 0 {cwire}
Cw_d5 d5 0 {cwire}
Cw_ratio0 ratio0 0 {cwire}
Cw_ratio1 ratio1 0 {cwire}
Cw_ratio2 ratio2 0 {cwire}
Cw_ratio3 ratio3 0 {cwire}
Cw_dac_en dac_en 0 {cwire}
Cw_preset preset 0 {cwire}
Cw_presetc1 presetc1 0 {cwire}
Cw_cp_en cp_en 0 {cwire}
Cw_reg_en reg_en 0 {cwire}
Cw_cmp_clk cmp_clk 0 {cwire}
Cw_cmp_swap cmp_swap 0 {cwire}
Cw_pfd_rst pfd_rst 0 {cwire}
Cw_div_rst div_rst 0 {cwire}

* loop, every block on transistors
Xpfd ref fb pfd_rst up upb dn dnb vdd_pfd 0 pfd
Xcp up upb dn dnb vctrl ibias icp0 icp1 icp2 icp3 icp4 cp_en vbn vdd_cp 0 cp
Xlf vctrl vc1 0 lf
Xreg vctrl vreg vbn reg_en vdd_reg 0 reg
Xring vreg band0 band1 band2 outp outn 0 ring
Xbuf outp outn clkout clkdiv vdd_buf 0 buf
Xdiv clkdiv div_rst ratio0 ratio1 ratio2 ratio3 fb vdd_div 0 div
Xdac d0 d1 d2 d3 d4 d5 dac_en preset presetc1 vctrl vc1 tap vref vdd_dac 0 dac
Xtsense vctrl 0 dac_en vref cmp_inp vdd_tsense 0 tsense
Xcmp cmp_inp tap cmp_clk cmp_swap cmp_outp cmp_outn vdd_cmp 0 cmp
Cw_vctrl vctrl 0 {cwire}
Cw_vc1 vc1 0 {cwire}
Cw_tap tap 0 {cwire}
Cw_cmp_inp cmp_inp 0 {cwire}
Cw_fb fb 0 {cwire}
Cw_cmp_outp cmp_outp 0 {cwire}
Cw_cmp_outn cmp_outn 0 {cwire}

* tile clock load, a BUFx12f input and 10 fF of wire, and the logic's input on the comparator
Xtile 0 aux clkout tile BUFx12f_ASAP7_75t_R
Cwire_tile clkout 0 {10f*cscale}
Ctile tile 0 20f
Xlogic_input 0 aux cmp_outp logic_input INVx2_ASAP7_75t_R

* the held filter at its captured level, and the preset buffer's output and sense nodes there too; with the buffer
* parked none of them has a dc path, and without their levels the operating point is not found
.ic v(vctrl)={level} v(vc1)={level}
.ic v(xdac.out)={level} v(xdac.sense)={level}
.ic v(xpfd.up_a)={vdd} v(xpfd.up_b)={vdd} v(xpfd.dn_a)={vdd} v(xpfd.dn_b)={vdd}
.options method=trap

* the power over one reference cycle, since the standby state repeats each cycle: three cycles gave the same
* figure within 0.001% at tt
.control
tran $&tstep $&tstop 0 $&tstep
let from = first + period - 0.25 * period
let to = from + period
meas tran pfd_current avg i(vpfd) from=$&from to=$&to
meas tran cp_current avg i(vcp) from=$&from to=$&to
meas tran reg_current avg i(vreg) from=$&from to=$&to
meas tran buf_current avg i(vbuf) from=$&from to=$&to
meas tran div_current avg i(vdiv) from=$&from to=$&to
meas tran dac_current avg i(vdac) from=$&from to=$&to
meas tran cmp_current avg i(vcmp) from=$&from to=$&to
meas tran tsense_current avg i(vtsense) from=$&from to=$&to
meas tran bias_current avg i(vbias) from=$&from to=$&to
meas tran reference_current avg i(vreference) from=$&from to=$&to
meas tran vreg_level avg v(vreg) from=$&from to=$&to
meas tran vbn_level avg v(vbn) from=$&from to=$&to
meas tran vctrl_start find v(vctrl) at=$&from
meas tran vctrl_end find v(vctrl) at=$&to
print pfd_current cp_current reg_current buf_current div_current dac_current cmp_current tsense_current bias_current reference_current vreg_level vbn_level vctrl_start vctrl_end
rusage trantime tranpoints
echo coctile_run_complete
.endc
.end
