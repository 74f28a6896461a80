* analog top: the ten blocks joined, with the pins of the ip and the ports of the logic

.subckt coctile ref vref ibias clkout band0 band1 band2 d0 d1 d2 d3 d4 d5 dac_en preset presetc1
+ icp0 icp1 icp2 icp3 icp4 cp_en reg_en pfd_rst div_rst r0 r1 r2 r3 cmp_clk cmp_swap sense cmp_out divided_clock vdd vss

* detector and pump on the divided clock
Xpfd ref divided_clock pfd_rst up upb dn dnb vdd vss pfd
Xcp up upb dn dnb vctrl ibias icp0 icp1 icp2 icp3 icp4 cp_en vbn vdd vss cp
Xlf vctrl vc1 vss lf

* preset and the sar capture on vctrl, or on the temperature sensor while sense is high
Xdac d0 d1 d2 d3 d4 d5 dac_en preset presetc1 vctrl vc1 tap vref vdd vss dac
Xtsense vctrl sense dac_en vref cmp_inp vdd vss tsense
Xcmp cmp_inp tap cmp_clk cmp_swap cmp_out cmp_outn vdd vss cmp

* oscillator on the regulated rail, and the divider
Xreg vctrl vreg vbn reg_en vdd vss reg
Xring vreg band0 band1 band2 outp outn vss ring
Xbuf outp outn clkout clkdiv vdd vss buf
Xdiv clkdiv div_rst r0 r1 r2 r3 divided_clock vdd vss div

* wire between the blocks
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_vctrl vctrl vss {cwire}
Cw_vc1 vc1 vss {cwire}
Cw_vbn vbn vss {cwire}
Cw_tap tap vss {cwire}
Cw_cmp_inp cmp_inp vss {cwire}
Cw_dac_en dac_en vss {cwire}
Cw_vref vref vss {cwire}
Cw_cmp_outn cmp_outn vss {cwire}
Cw_vreg vreg vss {cwire}
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
Cw_clkdiv clkdiv vss {cwire}
Cw_divided_clock divided_clock vss {cwire}
.ends coctile
