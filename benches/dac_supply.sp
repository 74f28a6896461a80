dac taps at every code, swept over the supply range
* the corner's models, the dac, lf, tsense and cmp subcircuits and the kit inverter are included after this title line

.param vref=0.5
.param reference_resistance=100
.param reference_decoupling=2p

* supply and reference
Vsupply vdd 0 {vdd}
Vreference vref_source 0 {vref}
Rreference vref_source vref {reference_resistance}
Creference vref 0 {reference_decoupling}

* code and control bits through kit inverters, each source the complement of its pin
Vd0 d0_source 0 {vdd}
Vd1 d1_source 0 {vdd}
Vd2 d2_source 0 {vdd}
Vd3 d3_source 0 {vdd}
Vd4 d4_source 0 {vdd}
Vd5 d5_source 0 {vdd}
Ven en_source 0 0
Vpreset preset_source 0 0
Vpresetc1 presetc1_source 0 {vdd}
Vswap swap_source 0 {vdd}
Vclk clk_source 0 {vdd}
Xdrive_d0 0 vdd d0_source d0 INVx2_ASAP7_75t_R
Xdrive_d1 0 vdd d1_source d1 INVx2_ASAP7_75t_R
Xdrive_d2 0 vdd d2_source d2 INVx2_ASAP7_75t_R
Xdrive_d3 0 vdd d3_source d3 INVx2_ASAP7_75t_R
Xdrive_d4 0 vdd d4_source d4 INVx2_ASAP7_75t_R
Xdrive_d5 0 vdd d5_source d5 INVx2_ASAP7_75t_R
Xdrive_en 0 vdd en_source en INVx2_ASAP7_75t_R
Xdrive_preset 0 vdd preset_source preset INVx2_ASAP7_75t_R
Xdrive_presetc1 0 vdd presetc1_source presetc1 INVx2_ASAP7_75t_R
Xdrive_swap 0 vdd swap_source swap INVx2_ASAP7_75t_R
Xdrive_clk 0 vdd clk_source clk INVx2_ASAP7_75t_R

* preset stays high so that vctrl and vc1 have a dc path; the comparator idles in reset
Xdac d0 d1 d2 d3 d4 d5 en preset presetc1 vctrl vc1 tap vref vdd 0 dac
Xlf vctrl vc1 0 lf
Xtsense vctrl 0 en vref cmp_inp vdd 0 tsense
Xcmp cmp_inp tap clk swap cmp_outp cmp_outn vdd 0 cmp
Cw_tap tap 0 {cwire}
Cw_cmp_inp cmp_inp 0 {cwire}
Cw_vctrl vctrl 0 {cwire}
Cw_vc1 vc1 0 {cwire}
Cw_vref vref 0 {cwire}

.control
* one dc sweep of the supply for each code; the bit drivers run from the swept supply, and their
* inputs at 0.70 V are a valid high over the whole sweep
let code = 0
while code < 64
  let rest = code
  let bit = 0
  while bit < 6
    let one = rest - 2 * floor(rest / 2)
    let level = (1 - one) * 0.7
    alter vd$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  dc vsupply 0.665 0.7351 0.035
  let supply = v(vdd)
  let tap_mv = v(tap) * 1000
  let vc1_mv = v(vc1) * 1000
  let reference_mv = v(vref) * 1000
  let point = 0
  while point < length(supply)
    let at = supply[point]
    let tap_at = tap_mv[point]
    let vc1_at = vc1_mv[point]
    let reference_at = reference_mv[point]
    echo "tap_mv $&at $&code = $&tap_at"
    echo "vc1_mv $&at $&code = $&vc1_at"
    echo "vref_mv $&at $&code = $&reference_at"
    let point = point + 1
  end
  let code = code + 1
end
echo coctile_run_complete
.endc
.end
