.subckt dac d0 d1 d2 d3 d4 d5 en preset presetc1 vctrl vc1 tap vref vdd vss

* control inverters
Ninv_d0_n d0b d0 vss vss nmos_lvt nfin=2 $ d0b is d0 inverted, drives the 'one' side of tree level 1
Ninv_d0_p d0b d0 vdd vdd pmos_lvt nfin=2 $ d0b is d0 inverted, drives the 'one' side of tree level 1
Ninv_d1_n d1b d1 vss vss nmos_lvt nfin=2 $ d1b is d1 inverted, drives the 'one' side of tree level 2
Ninv_d1_p d1b d1 vdd vdd pmos_lvt nfin=2 $ d1b is d1 inverted, drives the 'one' side of tree level 2
Ninv_d2_n d2b d2 vss vss nmos_lvt nfin=2 $ d2b is d2 inverted, drives the 'one' side of tree level 3
Ninv_d2_p d2b d2 vdd vdd pmos_lvt nfin=2 $ d2b is d2 inverted, drives the 'one' side of tree level 3
Ninv_d3_n d3b d3 vss vss nmos_lvt nfin=2 $ d3b is d3 inverted, drives the 'one' side of tree level 4
Ninv_d3_p d3b d3 vdd vdd pmos_lvt nfin=2 $ d3b is d3 inverted, drives the 'one' side of tree level 4
Ninv_d4_n d4b d4 vss vss nmos_lvt nfin=2 $ d4b is d4 inverted, drives the 'one' side of tree level 5
Ninv_d4_p d4b d4 vdd vdd pmos_lvt nfin=2 $ d4b is d4 inverted, drives the 'one' side of tree level 5
Ninv_d5_n d5b d5 vss vss nmos_lvt nfin=2 $ d5b is d5 inverted, drives the 'one' side of tree level 6
Ninv_d5_p d5b d5 vdd vdd pmos_lvt nfin=2 $ d5b is d5 inverted, drives the 'one' side of tree level 6
Ninv_en_n enb en vss vss nmos_lvt nfin=2 $ enb is en inverted, string top switch gate
Ninv_en_p enb en vdd vdd pmos_lvt nfin=2 $ enb is en inverted, string top switch gate
Ninv_preset_n presetb preset vss vss nmos_lvt nfin=2 $ presetb is preset inverted, vctrl switch pmos gate
Ninv_preset_p presetb preset vdd vdd pmos_lvt nfin=2 $ presetb is preset inverted, vctrl switch pmos gate
Ninv_presetc1_n presetc1b presetc1 vss vss nmos_lvt nfin=2 $ presetc1b is presetc1 inverted, sample switch nmos gate
Ninv_presetc1_p presetc1b presetc1 vdd vdd pmos_lvt nfin=2 $ presetc1b is presetc1 inverted, sample switch nmos gate

* buffer run gate: run is en and (preset or presetc1)
Nrun_n_en runb en run_low vss nmos_lvt nfin=2 $ pull-down needs en
Nrun_n_preset run_low preset vss vss nmos_lvt nfin=2 $ and either preset
Nrun_n_presetc1 run_low presetc1 vss vss nmos_lvt nfin=2 $ or presetc1
Nrun_p_en runb en vdd vdd pmos_lvt nfin=2 $ runb high while en is low
Nrun_p_preset run_high preset vdd vdd pmos_lvt nfin=2 $ runb high while preset
Nrun_p_presetc1 runb presetc1 run_high vdd pmos_lvt nfin=2 $ and presetc1 are both low
Ninv_run_n run runb vss vss nmos_lvt nfin=2 $ run is runb inverted
Ninv_run_p run runb vdd vdd pmos_lvt nfin=2 $ run is runb inverted

* resistor string from vref, 5.56 uA
Nstring_top top enb vref vref pmos_slvt nfin=32 $ cuts the string while en is low; body at vref and gate at vss, so its resistance does not follow vdd; about 0.3 kohm at tt, trimmed out of rtop
Rtop top string63 {6.92k*rscale}
Rstring0 string0 string1 {400*rscale}
Rstring1 string1 string2 {400*rscale}
Rstring2 string2 string3 {400*rscale}
Rstring3 string3 string4 {400*rscale}
Rstring4 string4 string5 {400*rscale}
Rstring5 string5 string6 {400*rscale}
Rstring6 string6 string7 {400*rscale}
Rstring7 string7 string8 {400*rscale}
Rstring8 string8 string9 {400*rscale}
Rstring9 string9 string10 {400*rscale}
Rstring10 string10 string11 {400*rscale}
Rstring11 string11 string12 {400*rscale}
Rstring12 string12 string13 {400*rscale}
Rstring13 string13 string14 {400*rscale}
Rstring14 string14 string15 {400*rscale}
Rstring15 string15 string16 {400*rscale}
Rstring16 string16 string17 {400*rscale}
Rstring17 string17 string18 {400*rscale}
Rstring18 string18 string19 {400*rscale}
Rstring19 string19 string20 {400*rscale}
Rstring20 string20 string21 {400*rscale}
Rstring21 string21 string22 {400*rscale}
Rstring22 string22 string23 {400*rscale}
Rstring23 string23 string24 {400*rscale}
Rstring24 string24 string25 {400*rscale}
Rstring25 string25 string26 {400*rscale}
Rstring26 string26 string27 {400*rscale}
Rstring27 string27 string28 {400*rscale}
Rstring28 string28 string29 {400*rscale}
Rstring29 string29 string30 {400*rscale}
Rstring30 string30 string31 {400*rscale}
Rstring31 string31 string32 {400*rscale}
Rstring32 string32 string33 {400*rscale}
Rstring33 string33 string34 {400*rscale}
Rstring34 string34 string35 {400*rscale}
Rstring35 string35 string36 {400*rscale}
Rstring36 string36 string37 {400*rscale}
Rstring37 string37 string38 {400*rscale}
Rstring38 string38 string39 {400*rscale}
Rstring39 string39 string40 {400*rscale}
Rstring40 string40 string41 {400*rscale}
Rstring41 string41 string42 {400*rscale}
Rstring42 string42 string43 {400*rscale}
Rstring43 string43 string44 {400*rscale}
Rstring44 string44 string45 {400*rscale}
Rstring45 string45 string46 {400*rscale}
Rstring46 string46 string47 {400*rscale}
Rstring47 string47 string48 {400*rscale}
Rstring48 string48 string49 {400*rscale}
Rstring49 string49 string50 {400*rscale}
Rstring50 string50 string51 {400*rscale}
Rstring51 string51 string52 {400*rscale}
Rstring52 string52 string53 {400*rscale}
Rstring53 string53 string54 {400*rscale}
Rstring54 string54 string55 {400*rscale}
Rstring55 string55 string56 {400*rscale}
Rstring56 string56 string57 {400*rscale}
Rstring57 string57 string58 {400*rscale}
Rstring58 string58 string59 {400*rscale}
Rstring59 string59 string60 {400*rscale}
Rstring60 string60 string61 {400*rscale}
Rstring61 string61 string62 {400*rscale}
Rstring62 string62 string63 {400*rscale}
Rbottom string0 vss {57.6k*rscale}

* switch tree, slvt pmos: vsg is 0.32 to 0.46 v, an nmos would see 0.2 v at ss
Ntree1_0 tree1_0 d0 string0 vdd pmos_slvt nfin=2 $ level 1, on for d0 low
Ntree1_1 tree1_0 d0b string1 vdd pmos_slvt nfin=2 $ level 1, on for d0 high
Ntree1_2 tree1_1 d0 string2 vdd pmos_slvt nfin=2 $ level 1, on for d0 low
Ntree1_3 tree1_1 d0b string3 vdd pmos_slvt nfin=2 $ level 1, on for d0 high
Ntree1_4 tree1_2 d0 string4 vdd pmos_slvt nfin=2 $ level 1, on for d0 low
Ntree1_5 tree1_2 d0b string5 vdd pmos_slvt nfin=2 $ level 1, on for d0 high
Ntree1_6 tree1_3 d0 string6 vdd pmos_slvt nfin=2 $ level 1, on for d0 low
Ntree1_7 tree1_3 d0b string7 vdd pmos_slvt nfin=2 $ level 1, on for d0 high
Ntree1_8 tree1_4 d0 string8 vdd pmos_slvt nfin=2 $ level 1, on for d0 low
Ntree1_9 tree1_4 d0b string9 vdd pmos_slvt nfin=2 $ level 1, on for d0 high
Ntree1_10 tree1_5 d0 string10 vdd pmos_slvt nfin=2 $ level 1, on for d0 low
Ntree1_11 tree1_5 d0b string11 vdd pmos_slvt nfin=2 $ level 1, on for d0 high
Ntree1_12 tree1_6 d0 string12 vdd pmos_slvt nfin=2 $ level 1, on for d0 low
Ntree1_13 tree1_6 d0b string13 vdd pmos_slvt nfin=2 $ level 1, on for d0 high
Ntree1_14 tree1_7 d0 string14 vdd pmos_slvt nfin=2 $ level 1, on for d0 low
Ntree1_15 tree1_7 d0b string15 vdd pmos_slvt nfin=2 $ level 1, on for d0 high
Ntree1_16 tree1_8 d0 string16 vdd pmos_slvt nfin=2 $ level 1, on for d0 low
Ntree1_17 tree1_8 d0b string17 vdd pmos_slvt nfin=2 $ level 1, on for d0 high
Ntree1_18 tree1_9 d0 string18 vdd pmos_slvt nfin=2 $ level 1, on for d0 low
Ntree1_19 tree1_9 d0b string19 vdd pmos_slvt nfin=2 $ level 1, on for d0 high
Ntree1_20 tree1_10 d0 string20 vdd pmos_slvt nfin=2 $ level 1, on for d0 low
Ntree1_21 tree1_10 d0b string21 vdd pmos_slvt nfin=2 $ level 1, on for d0 high
Ntree1_22 tree1_11 d0 string22 vdd pmos_slvt nfin=2 $ level 1, on for d0 low
Ntree1_23 tree1_11 d0b string23 vdd pmos_slvt nfin=2 $ level 1, on for d0 high
Ntree1_24 tree1_12 d0 string24 vdd pmos_slvt nfin=2 $ level 1, on for d0 low
Ntree1_25 tree1_12 d0b string25 vdd pmos_slvt nfin=2 $ level 1, on for d0 high
Ntree1_26 tree1_13 d0 string26 vdd pmos_slvt nfin=2 $ level 1, on for d0 low
Ntree1_27 tree1_13 d0b string27 vdd pmos_slvt nfin=2 $ level 1, on for d0 high
Ntree1_28 tree1_14 d0 string28 vdd pmos_slvt nfin=2 $ level 1, on for d0 low
Ntree1_29 tree1_14 d0b string29 vdd pmos_slvt nfin=2 $ level 1, on for d0 high
Ntree1_30 tree1_15 d0 string30 vdd pmos_slvt nfin=2 $ level 1, on for d0 low
Ntree1_31 tree1_15 d0b string31 vdd pmos_slvt nfin=2 $ level 1, on for d0 high
Ntree1_32 tree1_16 d0 string32 vdd pmos_slvt nfin=2 $ level 1, on for d0 low
Ntree1_33 tree1_16 d0b string33 vdd pmos_slvt nfin=2 $ level 1, on for d0 high
Ntree1_34 tree1_17 d0 string34 vdd pmos_slvt nfin=2 $ level 1, on for d0 low
Ntree1_35 tree1_17 d0b string35 vdd pmos_slvt nfin=2 $ level 1, on for d0 high
Ntree1_36 tree1_18 d0 string36 vdd pmos_slvt nfin=2 $ level 1, on for d0 low
Ntree1_37 tree1_18 d0b string37 vdd pmos_slvt nfin=2 $ level 1, on for d0 high
Ntree1_38 tree1_19 d0 string38 vdd pmos_slvt nfin=2 $ level 1, on for d0 low
Ntree1_39 tree1_19 d0b string39 vdd pmos_slvt nfin=2 $ level 1, on for d0 high
Ntree1_40 tree1_20 d0 string40 vdd pmos_slvt nfin=2 $ level 1, on for d0 low
Ntree1_41 tree1_20 d0b string41 vdd pmos_slvt nfin=2 $ level 1, on for d0 high
Ntree1_42 tree1_21 d0 string42 vdd pmos_slvt nfin=2 $ level 1, on for d0 low
Ntree1_43 tree1_21 d0b string43 vdd pmos_slvt nfin=2 $ level 1, on for d0 high
Ntree1_44 tree1_22 d0 string44 vdd pmos_slvt nfin=2 $ level 1, on for d0 low
Ntree1_45 tree1_22 d0b string45 vdd pmos_slvt nfin=2 $ level 1, on for d0 high
Ntree1_46 tree1_23 d0 string46 vdd pmos_slvt nfin=2 $ level 1, on for d0 low
Ntree1_47 tree1_23 d0b string47 vdd pmos_slvt nfin=2 $ level 1, on for d0 high
Ntree1_48 tree1_24 d0 string48 vdd pmos_slvt nfin=2 $ level 1, on for d0 low
Ntree1_49 tree1_24 d0b string49 vdd pmos_slvt nfin=2 $ level 1, on for d0 high
Ntree1_50 tree1_25 d0 string50 vdd pmos_slvt nfin=2 $ level 1, on for d0 low
Ntree1_51 tree1_25 d0b string51 vdd pmos_slvt nfin=2 $ level 1, on for d0 high
Ntree1_52 tree1_26 d0 string52 vdd pmos_slvt nfin=2 $ level 1, on for d0 low
Ntree1_53 tree1_26 d0b string53 vdd pmos_slvt nfin=2 $ level 1, on for d0 high
Ntree1_54 tree1_27 d0 string54 vdd pmos_slvt nfin=2 $ level 1, on for d0 low
Ntree1_55 tree1_27 d0b string55 vdd pmos_slvt nfin=2 $ level 1, on for d0 high
Ntree1_56 tree1_28 d0 string56 vdd pmos_slvt nfin=2 $ level 1, on for d0 low
Ntree1_57 tree1_28 d0b string57 vdd pmos_slvt nfin=2 $ level 1, on for d0 high
Ntree1_58 tree1_29 d0 string58 vdd pmos_slvt nfin=2 $ level 1, on for d0 low
Ntree1_59 tree1_29 d0b string59 vdd pmos_slvt nfin=2 $ level 1, on for d0 high
Ntree1_60 tree1_30 d0 string60 vdd pmos_slvt nfin=2 $ level 1, on for d0 low
Ntree1_61 tree1_30 d0b string61 vdd pmos_slvt nfin=2 $ level 1, on for d0 high
Ntree1_62 tree1_31 d0 string62 vdd pmos_slvt nfin=2 $ level 1, on for d0 low
Ntree1_63 tree1_31 d0b string63 vdd pmos_slvt nfin=2 $ level 1, on for d0 high
Ntree2_0 tree2_0 d1 tree1_0 vdd pmos_slvt nfin=2 $ level 2, on for d1 low
Ntree2_1 tree2_0 d1b tree1_1 vdd pmos_slvt nfin=2 $ level 2, on for d1 high
Ntree2_2 tree2_1 d1 tree1_2 vdd pmos_slvt nfin=2 $ level 2, on for d1 low
Ntree2_3 tree2_1 d1b tree1_3 vdd pmos_slvt nfin=2 $ level 2, on for d1 high
Ntree2_4 tree2_2 d1 tree1_4 vdd pmos_slvt nfin=2 $ level 2, on for d1 low
Ntree2_5 tree2_2 d1b tree1_5 vdd pmos_slvt nfin=2 $ level 2, on for d1 high
Ntree2_6 tree2_3 d1 tree1_6 vdd pmos_slvt nfin=2 $ level 2, on for d1 low
Ntree2_7 tree2_3 d1b tree1_7 vdd pmos_slvt nfin=2 $ level 2, on for d1 high
Ntree2_8 tree2_4 d1 tree1_8 vdd pmos_slvt nfin=2 $ level 2, on for d1 low
Ntree2_9 tree2_4 d1b tree1_9 vdd pmos_slvt nfin=2 $ level 2, on for d1 high
Ntree2_10 tree2_5 d1 tree1_10 vdd pmos_slvt nfin=2 $ level 2, on for d1 low
Ntree2_11 tree2_5 d1b tree1_11 vdd pmos_slvt nfin=2 $ level 2, on for d1 high
Ntree2_12 tree2_6 d1 tree1_12 vdd pmos_slvt nfin=2 $ level 2, on for d1 low
Ntree2_13 tree2_6 d1b tree1_13 vdd pmos_slvt nfin=2 $ level 2, on for d1 high
Ntree2_14 tree2_7 d1 tree1_14 vdd pmos_slvt nfin=2 $ level 2, on for d1 low
Ntree2_15 tree2_7 d1b tree1_15 vdd pmos_slvt nfin=2 $ level 2, on for d1 high
Ntree2_16 tree2_8 d1 tree1_16 vdd pmos_slvt nfin=2 $ level 2, on for d1 low
Ntree2_17 tree2_8 d1b tree1_17 vdd pmos_slvt nfin=2 $ level 2, on for d1 high
Ntree2_18 tree2_9 d1 tree1_18 vdd pmos_slvt nfin=2 $ level 2, on for d1 low
Ntree2_19 tree2_9 d1b tree1_19 vdd pmos_slvt nfin=2 $ level 2, on for d1 high
Ntree2_20 tree2_10 d1 tree1_20 vdd pmos_slvt nfin=2 $ level 2, on for d1 low
Ntree2_21 tree2_10 d1b tree1_21 vdd pmos_slvt nfin=2 $ level 2, on for d1 high
Ntree2_22 tree2_11 d1 tree1_22 vdd pmos_slvt nfin=2 $ level 2, on for d1 low
Ntree2_23 tree2_11 d1b tree1_23 vdd pmos_slvt nfin=2 $ level 2, on for d1 high
Ntree2_24 tree2_12 d1 tree1_24 vdd pmos_slvt nfin=2 $ level 2, on for d1 low
Ntree2_25 tree2_12 d1b tree1_25 vdd pmos_slvt nfin=2 $ level 2, on for d1 high
Ntree2_26 tree2_13 d1 tree1_26 vdd pmos_slvt nfin=2 $ level 2, on for d1 low
Ntree2_27 tree2_13 d1b tree1_27 vdd pmos_slvt nfin=2 $ level 2, on for d1 high
Ntree2_28 tree2_14 d1 tree1_28 vdd pmos_slvt nfin=2 $ level 2, on for d1 low
Ntree2_29 tree2_14 d1b tree1_29 vdd pmos_slvt nfin=2 $ level 2, on for d1 high
Ntree2_30 tree2_15 d1 tree1_30 vdd pmos_slvt nfin=2 $ level 2, on for d1 low
Ntree2_31 tree2_15 d1b tree1_31 vdd pmos_slvt nfin=2 $ level 2, on for d1 high
Ntree3_0 tree3_0 d2 tree2_0 vdd pmos_slvt nfin=2 $ level 3, on for d2 low
Ntree3_1 tree3_0 d2b tree2_1 vdd pmos_slvt nfin=2 $ level 3, on for d2 high
Ntree3_2 tree3_1 d2 tree2_2 vdd pmos_slvt nfin=2 $ level 3, on for d2 low
Ntree3_3 tree3_1 d2b tree2_3 vdd pmos_slvt nfin=2 $ level 3, on for d2 high
Ntree3_4 tree3_2 d2 tree2_4 vdd pmos_slvt nfin=2 $ level 3, on for d2 low
Ntree3_5 tree3_2 d2b tree2_5 vdd pmos_slvt nfin=2 $ level 3, on for d2 high
Ntree3_6 tree3_3 d2 tree2_6 vdd pmos_slvt nfin=2 $ level 3, on for d2 low
Ntree3_7 tree3_3 d2b tree2_7 vdd pmos_slvt nfin=2 $ level 3, on for d2 high
Ntree3_8 tree3_4 d2 tree2_8 vdd pmos_slvt nfin=2 $ level 3, on for d2 low
Ntree3_9 tree3_4 d2b tree2_9 vdd pmos_slvt nfin=2 $ level 3, on for d2 high
Ntree3_10 tree3_5 d2 tree2_10 vdd pmos_slvt nfin=2 $ level 3, on for d2 low
Ntree3_11 tree3_5 d2b tree2_11 vdd pmos_slvt nfin=2 $ level 3, on for d2 high
Ntree3_12 tree3_6 d2 tree2_12 vdd pmos_slvt nfin=2 $ level 3, on for d2 low
Ntree3_13 tree3_6 d2b tree2_13 vdd pmos_slvt nfin=2 $ level 3, on for d2 high
Ntree3_14 tree3_7 d2 tree2_14 vdd pmos_slvt nfin=2 $ level 3, on for d2 low
Ntree3_15 tree3_7 d2b tree2_15 vdd pmos_slvt nfin=2 $ level 3, on for d2 high
Ntree4_0 tree4_0 d3 tree3_0 vdd pmos_slvt nfin=2 $ level 4, on for d3 low
Ntree4_1 tree4_0 d3b tree3_1 vdd pmos_slvt nfin=2 $ level 4, on for d3 high
Ntree4_2 tree4_1 d3 tree3_2 vdd pmos_slvt nfin=2 $ level 4, on for d3 low
Ntree4_3 tree4_1 d3b tree3_3 vdd pmos_slvt nfin=2 $ level 4, on for d3 high
Ntree4_4 tree4_2 d3 tree3_4 vdd pmos_slvt nfin=2 $ level 4, on for d3 low
Ntree4_5 tree4_2 d3b tree3_5 vdd pmos_slvt nfin=2 $ level 4, on for d3 high
Ntree4_6 tree4_3 d3 tree3_6 vdd pmos_slvt nfin=2 $ level 4, on for d3 low
Ntree4_7 tree4_3 d3b tree3_7 vdd pmos_slvt nfin=2 $ level 4, on for d3 high
Ntree5_0 tree5_0 d4 tree4_0 vdd pmos_slvt nfin=2 $ level 5, on for d4 low
Ntree5_1 tree5_0 d4b tree4_1 vdd pmos_slvt nfin=2 $ level 5, on for d4 high
Ntree5_2 tree5_1 d4 tree4_2 vdd pmos_slvt nfin=2 $ level 5, on for d4 low
Ntree5_3 tree5_1 d4b tree4_3 vdd pmos_slvt nfin=2 $ level 5, on for d4 high
Ntree6_0 tap d5 tree5_0 vdd pmos_slvt nfin=2 $ level 6, on for d5 low
Ntree6_1 tap d5b tree5_1 vdd pmos_slvt nfin=2 $ level 6, on for d5 high

* buffer bias, on only while run
Nbias_switch bias_top runb vdd vdd pmos_lvt nfin=4 $ bias current on only while run
Rbias bias_top bias {20k*rscale}
Nbias_diode bias bias vss vss nmos_lvt nfin=4 l=42n $ reference of about 15 uA at tt, (vdd - vgs)/rbias
Nbias_off bias runb vss vss nmos_lvt nfin=1 $ tails hard off while idle

* input stage: hold is the + input, sense (vc1) the - input
Ntail1 tail1 bias vss vss nmos_lvt nfin=2 l=42n $ half the bias diode current
Npair1_in mirror1 hold tail1 vss nmos_slvt nfin=4 l=42n $ slvt for tail headroom at 0.32 v input, ff cold
Npair1_fb stage1 sense tail1 vss nmos_slvt nfin=4 l=42n $ matches npair1_in
Nload1_diode mirror1 mirror1 vdd vdd pmos_lvt nfin=2 l=42n $ mirror load; mirror1 is the reference for stage 2
Nload1_out stage1 mirror1 vdd vdd pmos_lvt nfin=2 l=42n $ matches nload1_diode

* current-mirror output stage, k = 10
Ntail2 tail2 bias vss vss nmos_lvt nfin=8 l=42n $ twice the bias diode current
Npair2_a source_p stage1 tail2 vss nmos_slvt nfin=4 l=42n $ stage1 up pulls out up
Npair2_b sink_p mirror1 tail2 vss nmos_slvt nfin=4 l=42n $ matches npair2_a
Ndiode2_a source_p source_p vdd vdd pmos_lvt nfin=4 l=42n $ diode for the sourcing side, half the tail
Ndiode2_b sink_p sink_p vdd vdd pmos_lvt nfin=4 l=42n $ diode for the sinking side, half the tail
Ncopy2 sink_n sink_p vdd vdd pmos_lvt nfin=4 l=42n $ turns the sinking side down to the nmos mirror
Nsink_diode sink_n sink_n vss vss nmos_lvt nfin=4 l=42n $ nmos mirror diode
Nout_p out source_p vdd vdd pmos_lvt nfin=40 l=42n $ ten times its diode, sources up to ten times the tail
Nout_n out sink_n vss vss nmos_lvt nfin=40 l=42n $ ten times its diode, sinks up to ten times the tail
Nclamp_source source_p run vdd vdd pmos_lvt nfin=1 $ output pmos off while idle
Nclamp_sink sink_p run vdd vdd pmos_lvt nfin=1 $ copy pmos off while idle
Nclamp_n sink_n runb vss vss nmos_lvt nfin=1 $ output nmos off while idle

* idle park: while en is high and the buffer idle, out is held at the middle of the string, so that the output
* switches have next to no voltage across them; left floating, out leaks up to 0.6 v at 125 c, and the switches
* then pass 30 to 37 na into vc1 and vctrl
Npark_pa parkb en vdd vdd pmos_lvt nfin=1 $ parkb is nand(en, runb)
Npark_pb parkb runb vdd vdd pmos_lvt nfin=1 $ parkb is nand(en, runb)
Npark_na parkb en park_low vss nmos_lvt nfin=2 $ series pull-down at twice the width
Npark_nb park_low runb vss vss nmos_lvt nfin=2 $ series pull-down at twice the width
Npark_inv_p park parkb vdd vdd pmos_lvt nfin=1 $ park is parkb inverted
Npark_inv_n park parkb vss vss nmos_lvt nfin=1 $ park is parkb inverted
Npark_n out park string31 vss nmos_lvt nfin=1 l=42n $ carries out's leakage, tens of na at 125 c, into the string with a millivolt across it
Npark_p out parkb string31 vdd pmos_lvt nfin=1 l=42n $ complementary half of the park switch

* sample, sense and output switches
Nsample_n hold presetc1b tap vss nmos_lvt nfin=2 l=42n $ tracks tap while presetc1 is low; long and lvt for low leakage while held
Nsample_p hold presetc1 tap vdd pmos_lvt nfin=2 l=42n $ complementary half cancels the injected charge
Chold hold vss {40f*cscale}
Nsense_n sense run vc1 vss nmos_lvt nfin=2 $ feedback taken at vc1, so the vc1 switch drop is inside the loop
Nsense_p sense runb vc1 vdd pmos_lvt nfin=2 $ complementary half of the sense switch
Nswitch_vc1_n vc1 run out vss nmos_lvt nfin=96 $ carries the slew current into c1
Nswitch_vc1_p vc1 runb out vdd pmos_lvt nfin=96 $ pmos half for the top of the window
Nswitch_vctrl_n vctrl preset out vss nmos_lvt nfin=16 $ drives c2 while preset
Nswitch_vctrl_p vctrl presetb out vdd pmos_lvt nfin=16 $ pmos half for the top of the window

* wire load
Cw_d0b d0b vss {cwire}
Cw_d1b d1b vss {cwire}
Cw_d2b d2b vss {cwire}
Cw_d3b d3b vss {cwire}
Cw_d4b d4b vss {cwire}
Cw_d5b d5b vss {cwire}
Cw_enb enb vss {cwire}
Cw_presetb presetb vss {cwire}
Cw_presetc1b presetc1b vss {cwire}
Cw_runb runb vss {cwire}
Cw_run run vss {cwire}
Cw_run_low run_low vss {cwire}
Cw_run_high run_high vss {cwire}
Cw_top top vss {cwire}
Cw_string0 string0 vss {cwire}
Cw_string1 string1 vss {cwire}
Cw_string2 string2 vss {cwire}
Cw_string3 string3 vss {cwire}
Cw_string4 string4 vss {cwire}
Cw_string5 string5 vss {cwire}
Cw_string6 string6 vss {cwire}
Cw_string7 string7 vss {cwire}
Cw_string8 string8 vss {cwire}
Cw_string9 string9 vss {cwire}
Cw_string10 string10 vss {cwire}
Cw_string11 string11 vss {cwire}
Cw_string12 string12 vss {cwire}
Cw_string13 string13 vss {cwire}
Cw_string14 string14 vss {cwire}
Cw_string15 string15 vss {cwire}
Cw_string16 string16 vss {cwire}
Cw_string17 string17 vss {cwire}
Cw_string18 string18 vss {cwire}
Cw_string19 string19 vss {cwire}
Cw_string20 string20 vss {cwire}
Cw_string21 string21 vss {cwire}
Cw_string22 string22 vss {cwire}
Cw_string23 string23 vss {cwire}
Cw_string24 string24 vss {cwire}
Cw_string25 string25 vss {cwire}
Cw_string26 string26 vss {cwire}
Cw_string27 string27 vss {cwire}
Cw_string28 string28 vss {cwire}
Cw_string29 string29 vss {cwire}
Cw_string30 string30 vss {cwire}
Cw_string31 string31 vss {cwire}
Cw_string32 string32 vss {cwire}
Cw_string33 string33 vss {cwire}
Cw_string34 string34 vss {cwire}
Cw_string35 string35 vss {cwire}
Cw_string36 string36 vss {cwire}
Cw_string37 string37 vss {cwire}
Cw_string38 string38 vss {cwire}
Cw_string39 string39 vss {cwire}
Cw_string40 string40 vss {cwire}
Cw_string41 string41 vss {cwire}
Cw_string42 string42 vss {cwire}
Cw_string43 string43 vss {cwire}
Cw_string44 string44 vss {cwire}
Cw_string45 string45 vss {cwire}
Cw_string46 string46 vss {cwire}
Cw_string47 string47 vss {cwire}
Cw_string48 string48 vss {cwire}
Cw_string49 string49 vss {cwire}
Cw_string50 string50 vss {cwire}
Cw_string51 string51 vss {cwire}
Cw_string52 string52 vss {cwire}
Cw_string53 string53 vss {cwire}
Cw_string54 string54 vss {cwire}
Cw_string55 string55 vss {cwire}
Cw_string56 string56 vss {cwire}
Cw_string57 string57 vss {cwire}
Cw_string58 string58 vss {cwire}
Cw_string59 string59 vss {cwire}
Cw_string60 string60 vss {cwire}
Cw_string61 string61 vss {cwire}
Cw_string62 string62 vss {cwire}
Cw_string63 string63 vss {cwire}
Cw_tree1_0 tree1_0 vss {cwire}
Cw_tree1_1 tree1_1 vss {cwire}
Cw_tree1_2 tree1_2 vss {cwire}
Cw_tree1_3 tree1_3 vss {cwire}
Cw_tree1_4 tree1_4 vss {cwire}
Cw_tree1_5 tree1_5 vss {cwire}
Cw_tree1_6 tree1_6 vss {cwire}
Cw_tree1_7 tree1_7 vss {cwire}
Cw_tree1_8 tree1_8 vss {cwire}
Cw_tree1_9 tree1_9 vss {cwire}
Cw_tree1_10 tree1_10 vss {cwire}
Cw_tree1_11 tree1_11 vss {cwire}
Cw_tree1_12 tree1_12 vss {cwire}
Cw_tree1_13 tree1_13 vss {cwire}
Cw_tree1_14 tree1_14 vss {cwire}
Cw_tree1_15 tree1_15 vss {cwire}
Cw_tree1_16 tree1_16 vss {cwire}
Cw_tree1_17 tree1_17 vss {cwire}
Cw_tree1_18 tree1_18 vss {cwire}
Cw_tree1_19 tree1_19 vss {cwire}
Cw_tree1_20 tree1_20 vss {cwire}
Cw_tree1_21 tree1_21 vss {cwire}
Cw_tree1_22 tree1_22 vss {cwire}
Cw_tree1_23 tree1_23 vss {cwire}
Cw_tree1_24 tree1_24 vss {cwire}
Cw_tree1_25 tree1_25 vss {cwire}
Cw_tree1_26 tree1_26 vss {cwire}
Cw_tree1_27 tree1_27 vss {cwire}
Cw_tree1_28 tree1_28 vss {cwire}
Cw_tree1_29 tree1_29 vss {cwire}
Cw_tree1_30 tree1_30 vss {cwire}
Cw_tree1_31 tree1_31 vss {cwire}
Cw_tree2_0 tree2_0 vss {cwire}
Cw_tree2_1 tree2_1 vss {cwire}
Cw_tree2_2 tree2_2 vss {cwire}
Cw_tree2_3 tree2_3 vss {cwire}
Cw_tree2_4 tree2_4 vss {cwire}
Cw_tree2_5 tree2_5 vss {cwire}
Cw_tree2_6 tree2_6 vss {cwire}
Cw_tree2_7 tree2_7 vss {cwire}
Cw_tree2_8 tree2_8 vss {cwire}
Cw_tree2_9 tree2_9 vss {cwire}
Cw_tree2_10 tree2_10 vss {cwire}
Cw_tree2_11 tree2_11 vss {cwire}
Cw_tree2_12 tree2_12 vss {cwire}
Cw_tree2_13 tree2_13 vss {cwire}
Cw_tree2_14 tree2_14 vss {cwire}
Cw_tree2_15 tree2_15 vss {cwire}
Cw_tree3_0 tree3_0 vss {cwire}
Cw_tree3_1 tree3_1 vss {cwire}
Cw_tree3_2 tree3_2 vss {cwire}
Cw_tree3_3 tree3_3 vss {cwire}
Cw_tree3_4 tree3_4 vss {cwire}
Cw_tree3_5 tree3_5 vss {cwire}
Cw_tree3_6 tree3_6 vss {cwire}
Cw_tree3_7 tree3_7 vss {cwire}
Cw_tree4_0 tree4_0 vss {cwire}
Cw_tree4_1 tree4_1 vss {cwire}
Cw_tree4_2 tree4_2 vss {cwire}
Cw_tree4_3 tree4_3 vss {cwire}
Cw_tree5_0 tree5_0 vss {cwire}
Cw_tree5_1 tree5_1 vss {cwire}
Cw_bias_top bias_top vss {cwire}
Cw_bias bias vss {cwire}
Cw_hold hold vss {cwire}
Cw_sense sense vss {cwire}
Cw_tail1 tail1 vss {cwire}
Cw_mirror1 mirror1 vss {cwire}
Cw_stage1 stage1 vss {cwire}
Cw_tail2 tail2 vss {cwire}
Cw_source_p source_p vss {cwire}
Cw_sink_p sink_p vss {cwire}
Cw_sink_n sink_n vss {cwire}
Cw_out out vss {cwire}
Cw_parkb parkb vss {cwire}
Cw_park park vss {cwire}
Cw_park_low park_low vss {cwire}

.ends dac
