* temperature sensor: a weak-inversion core whose ptat current flows into a divider from vref, and the select that
* puts it on the comparator's plus input in place of vctrl

.subckt tsense vctrl sense en vref out vdd vss
Nen_n enb en vss vss nmos_lvt nfin=1 $ enable inverter
Nen_p enb en vdd vdd pmos_lvt nfin=1 $ enable inverter
Nsense_n senseb sense vss vss nmos_lvt nfin=1 $ select inverter
Nsense_p senseb sense vdd vdd pmos_lvt nfin=1 $ select inverter

* core: the amplifier holds unit and wide equal, so the pair of diodes at a current density ratio of 32 puts
* n ut ln(32), 90 mv at 25 c, across r1; n is 1.01 at every corner (gm/id 38.6 at 10 na a fin, tables/gmid_tt.csv)
Runit_degeneration vdd unit_source {117k*rscale} $ 70 mv at 0.6 ua, as every source on mirror_gate
Nunit_source unit_drain mirror_gate unit_source vdd pmos_rvt nfin=256 l=84n $ twice the wide branch's current; 2.3 na a fin, weak inversion (gm/id 37.5 at 10 na, tables/gmid_tt.csv), so the 70 mv of degeneration cut its offset share by 3.7
Runit_lift unit_drain unit {200k*rscale} $ lifts the drains by 4/3 of the core's ptat voltage, to 0.43 v at 25 c, near the sensor's level, where the output source's drain sits
Rwide_degeneration vdd wide_source {233k*rscale} $ 70 mv at 0.3 ua
Nwide_source wide_drain mirror_gate wide_source vdd pmos_rvt nfin=128 l=84n $ matches nunit_source at its density; its drain is held at unit_drain's, so the 2:1 ratio holds over the supply
Rwide_lift wide_drain wide {400k*rscale} $ the same lift at half the current
Nunit unit unit vss vss nmos_sram nfin=32 $ unit diode, 19 na a fin at 25 c, the largest offset share at 2.3 codes a sigma; sram for a gate voltage of 0.25 to 0.35 v, since at rvt's 0.1 v the wide diode's drain took 6% off the ptat voltage at 125 c
Rcore wide wide_diode {300k*rscale} $ 90 mv over 0.3 ua at 25 c; every resistor in the output scales with it, so the reading does not
Nwide wide_diode wide_diode vss vss nmos_sram nfin=512 $ sixteen times the unit diode at half its current, 0.6 na a fin, well above the leakage at 125 c

* amplifier: its degenerated loads sit at the sources' gate voltage, so its output needs no offset to drive them
Rtail_bias reference tail_bias {1.3meg*rscale} $ 0.15 ua from the switched vref, so the amplifier runs from en alone and the core has no zero-current state
Ntail_bias tail_bias tail_bias vss vss nmos_sram nfin=4 $ tail mirror diode
Ntail tail tail_bias vss vss nmos_sram nfin=4 $ copies the bias 1:1
Npair_wide load_diode wide tail vss nmos_slvt nfin=64 $ 1.2 na a fin, gm/id 38 (tables/gmid_tt.csv); 64 fins for 2.7 mv of offset across the pair
Npair_unit mirror_gate unit tail vss nmos_slvt nfin=64 $ matches npair_wide
Rload_diode vdd load_diode_source {933k*rscale} $ 70 mv at 75 na, the sources' degeneration
Nload_diode load_diode load_diode load_diode_source vdd pmos_rvt nfin=32 l=84n $ the sources' density and degeneration, so its gate sits at theirs at every temperature and supply; four fins at four times the density gave the same level with 2.8 codes of offset a sigma
Rload_mirror vdd load_mirror_source {933k*rscale} $ matches rload_diode
Nload_mirror mirror_gate load_diode load_mirror_source vdd pmos_rvt nfin=32 l=84n $ matches nload_diode
Ccompensation mirror_gate vdd {200f*cscale} $ dominant pole of the core's loop, on the sources' gate
Rkick reference unit {20meg*rscale} $ 10 na into the unit diode, which lifts unit above wide in the zero-current state; the current adds 0.5% to the ptat voltage at every temperature

* output: a copy of the core's current into a divider from vref, reading = vref rb/(ra+rb) + i ra rb/(ra+rb)
Routput_degeneration vdd output_source {117k*rscale} $ 70 mv, as the core's sources
Noutput sensor mirror_gate output_source vdd pmos_rvt nfin=256 l=84n $ 0.6 ua, twice the wide branch's current; 0.13 v of drain headroom at ss 125 c with the sensor at 0.44 v
Nreference_switch reference enb vref vref pmos_slvt nfin=8 $ cuts the divider, the tail bias and the kick from vref while en is low; body at vref as the dac's string switch
Rtop reference sensor {669k*rscale} $ with rbottom, 0.425 of vref and 284k; the output's 0.6 ua then gives 0.53 mv/k, 39 codes from -40 to 125 c centred on code 31.5
Rbottom sensor vss {494k*rscale} $ see rtop
Cdecoupling sensor vss {1p*cscale} $ the comparator's input charge and kickback move the sensor by under 0.1 of a code; sets the start-up, about 8 time constants of 0.3 us

* standby: en low turns off the sources, the core, the amplifier and the divider
Nmirror_off mirror_gate en vdd vdd pmos_sram nfin=1 $ sram, since an lvt device's leakage at 125 c moved the amplifier's input by 1.4 mv
Nunit_off unit enb vss vss nmos_sram nfin=1 $ unit diode off
Ntail_off tail enb vss vss nmos_sram nfin=1 $ tail node off
Nload_off load_diode en vdd vdd pmos_sram nfin=1 $ loads off

* select: sense high puts the sensor on out, sense low vctrl; sram gates, whose off leakage onto vctrl is picoamperes
Nselect_sensor_n out sense sensor vss nmos_sram nfin=1 $ 18 to 58 kohm on with the comparator's few femtofarads
Nselect_sensor_p out senseb sensor vdd pmos_sram nfin=1 $ complementary half
Nselect_vctrl_n out senseb vctrl vss nmos_sram nfin=1 $ vctrl to the comparator while sense is low
Nselect_vctrl_p out sense vctrl vdd pmos_sram nfin=1 $ complementary half

* wire load
Cw_enb enb vss {cwire}
Cw_senseb senseb vss {cwire}
Cw_unit_source unit_source vss {cwire}
Cw_unit_drain unit_drain vss {cwire}
Cw_unit unit vss {cwire}
Cw_wide_source wide_source vss {cwire}
Cw_wide_drain wide_drain vss {cwire}
Cw_wide wide vss {cwire}
Cw_wide_diode wide_diode vss {cwire}
Cw_tail_bias tail_bias vss {cwire}
Cw_tail tail vss {cwire}
Cw_load_diode load_diode vss {cwire}
Cw_load_diode_source load_diode_source vss {cwire}
Cw_load_mirror_source load_mirror_source vss {cwire}
Cw_mirror_gate mirror_gate vss {cwire}
Cw_output_source output_source vss {cwire}
Cw_reference reference vss {cwire}
Cw_sensor sensor vss {cwire}
.ends tsense
