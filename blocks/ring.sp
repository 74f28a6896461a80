.subckt ring vreg band0 band1 band2 outp outn vss

* stage 1, inputs crossed
Nmain_p1p p1 outn vreg vreg pmos_slvt nfin=64 l=84n $ main inverter; slvt spreads least near threshold (tables/delay_*.csv, 7.2 to 7.9 ps at 0.32 V against 14 to 19 ps for lvt)
Nmain_n1p p1 outn vss vss nmos_slvt nfin=64 l=84n $ matches the pmos; l=84n lowers flicker and puts the fastest band near 4.1 GHz at 0.43 V, tt
Nmain_p1n n1 outp vreg vreg pmos_slvt nfin=64 l=84n $ main inverter, as nmain_p1p
Nmain_n1n n1 outp vss vss nmos_slvt nfin=64 l=84n $ main inverter, as nmain_n1p
Nlatch_p1p p1 n1 vreg vreg pmos_slvt nfin=40 l=84n $ latch at 5/8 of the main inverter; at 3/8 the four-stage common mode latched up at 125 C
Nlatch_n1p p1 n1 vss vss nmos_slvt nfin=40 l=84n $ latch, as nlatch_p1p
Nlatch_p1n n1 p1 vreg vreg pmos_slvt nfin=40 l=84n $ latch, as nlatch_p1p
Nlatch_n1n n1 p1 vss vss nmos_slvt nfin=40 l=84n $ latch, as nlatch_p1p

* stage 2
Nmain_p2p p2 p1 vreg vreg pmos_slvt nfin=64 l=84n $ main inverter, as stage 1
Nmain_n2p p2 p1 vss vss nmos_slvt nfin=64 l=84n $ main inverter, as stage 1
Nmain_p2n n2 n1 vreg vreg pmos_slvt nfin=64 l=84n $ main inverter, as stage 1
Nmain_n2n n2 n1 vss vss nmos_slvt nfin=64 l=84n $ main inverter, as stage 1
Nlatch_p2p p2 n2 vreg vreg pmos_slvt nfin=40 l=84n $ latch, as stage 1
Nlatch_n2p p2 n2 vss vss nmos_slvt nfin=40 l=84n $ latch, as stage 1
Nlatch_p2n n2 p2 vreg vreg pmos_slvt nfin=40 l=84n $ latch, as stage 1
Nlatch_n2n n2 p2 vss vss nmos_slvt nfin=40 l=84n $ latch, as stage 1

* stage 3
Nmain_p3p p3 p2 vreg vreg pmos_slvt nfin=64 l=84n $ main inverter, as stage 1
Nmain_n3p p3 p2 vss vss nmos_slvt nfin=64 l=84n $ main inverter, as stage 1
Nmain_p3n n3 n2 vreg vreg pmos_slvt nfin=64 l=84n $ main inverter, as stage 1
Nmain_n3n n3 n2 vss vss nmos_slvt nfin=64 l=84n $ main inverter, as stage 1
Nlatch_p3p p3 n3 vreg vreg pmos_slvt nfin=40 l=84n $ latch, as stage 1
Nlatch_n3p p3 n3 vss vss nmos_slvt nfin=40 l=84n $ latch, as stage 1
Nlatch_p3n n3 p3 vreg vreg pmos_slvt nfin=40 l=84n $ latch, as stage 1
Nlatch_n3n n3 p3 vss vss nmos_slvt nfin=40 l=84n $ latch, as stage 1

* stage 4
Nmain_p4p outp p3 vreg vreg pmos_slvt nfin=64 l=84n $ main inverter, as stage 1
Nmain_n4p outp p3 vss vss nmos_slvt nfin=64 l=84n $ main inverter, as stage 1
Nmain_p4n outn n3 vreg vreg pmos_slvt nfin=64 l=84n $ main inverter, as stage 1
Nmain_n4n outn n3 vss vss nmos_slvt nfin=64 l=84n $ main inverter, as stage 1
Nlatch_p4p outp outn vreg vreg pmos_slvt nfin=40 l=84n $ latch, as stage 1
Nlatch_n4p outp outn vss vss nmos_slvt nfin=40 l=84n $ latch, as stage 1
Nlatch_p4n outn outp vreg vreg pmos_slvt nfin=40 l=84n $ latch, as stage 1
Nlatch_n4n outn outp vss vss nmos_slvt nfin=40 l=84n $ latch, as stage 1

* band bank, bit k adds 2^k units to every stage output
* the switches sit under the capacitors, so their gates see the full supply whatever the ring swing
Cbank_p1_0 p1 bank_p1_0 {8f*cscale}
Nbank_p1_0 bank_p1_0 band0 vss vss nmos_lvt nfin=4 $ unit switch, about 1.7 kohm at full gate drive (tables/gmid_tt.csv), so r*c is 14 ps against a 40 ps stage delay at 3 GHz
Cbank_p1_1 p1 bank_p1_1 {16f*cscale}
Nbank_p1_1 bank_p1_1 band1 vss vss nmos_lvt nfin=8 $ two units
Cbank_p1_2 p1 bank_p1_2 {32f*cscale}
Nbank_p1_2 bank_p1_2 band2 vss vss nmos_lvt nfin=16 $ four units
Cbank_n1_0 n1 bank_n1_0 {8f*cscale}
Nbank_n1_0 bank_n1_0 band0 vss vss nmos_lvt nfin=4 $ unit switch
Cbank_n1_1 n1 bank_n1_1 {16f*cscale}
Nbank_n1_1 bank_n1_1 band1 vss vss nmos_lvt nfin=8 $ two units
Cbank_n1_2 n1 bank_n1_2 {32f*cscale}
Nbank_n1_2 bank_n1_2 band2 vss vss nmos_lvt nfin=16 $ four units
Cbank_p2_0 p2 bank_p2_0 {8f*cscale}
Nbank_p2_0 bank_p2_0 band0 vss vss nmos_lvt nfin=4 $ unit switch
Cbank_p2_1 p2 bank_p2_1 {16f*cscale}
Nbank_p2_1 bank_p2_1 band1 vss vss nmos_lvt nfin=8 $ two units
Cbank_p2_2 p2 bank_p2_2 {32f*cscale}
Nbank_p2_2 bank_p2_2 band2 vss vss nmos_lvt nfin=16 $ four units
Cbank_n2_0 n2 bank_n2_0 {8f*cscale}
Nbank_n2_0 bank_n2_0 band0 vss vss nmos_lvt nfin=4 $ unit switch
Cbank_n2_1 n2 bank_n2_1 {16f*cscale}
Nbank_n2_1 bank_n2_1 band1 vss vss nmos_lvt nfin=8 $ two units
Cbank_n2_2 n2 bank_n2_2 {32f*cscale}
Nbank_n2_2 bank_n2_2 band2 vss vss nmos_lvt nfin=16 $ four units
Cbank_p3_0 p3 bank_p3_0 {8f*cscale}
Nbank_p3_0 bank_p3_0 band0 vss vss nmos_lvt nfin=4 $ unit switch
Cbank_p3_1 p3 bank_p3_1 {16f*cscale}
Nbank_p3_1 bank_p3_1 band1 vss vss nmos_lvt nfin=8 $ two units
Cbank_p3_2 p3 bank_p3_2 {32f*cscale}
Nbank_p3_2 bank_p3_2 band2 vss vss nmos_lvt nfin=16 $ four units
Cbank_n3_0 n3 bank_n3_0 {8f*cscale}
Nbank_n3_0 bank_n3_0 band0 vss vss nmos_lvt nfin=4 $ unit switch
Cbank_n3_1 n3 bank_n3_1 {16f*cscale}
Nbank_n3_1 bank_n3_1 band1 vss vss nmos_lvt nfin=8 $ two units
Cbank_n3_2 n3 bank_n3_2 {32f*cscale}
Nbank_n3_2 bank_n3_2 band2 vss vss nmos_lvt nfin=16 $ four units
Cbank_p4_0 outp bank_p4_0 {8f*cscale}
Nbank_p4_0 bank_p4_0 band0 vss vss nmos_lvt nfin=4 $ unit switch
Cbank_p4_1 outp bank_p4_1 {16f*cscale}
Nbank_p4_1 bank_p4_1 band1 vss vss nmos_lvt nfin=8 $ two units
Cbank_p4_2 outp bank_p4_2 {32f*cscale}
Nbank_p4_2 bank_p4_2 band2 vss vss nmos_lvt nfin=16 $ four units
Cbank_n4_0 outn bank_n4_0 {8f*cscale}
Nbank_n4_0 bank_n4_0 band0 vss vss nmos_lvt nfin=4 $ unit switch
Cbank_n4_1 outn bank_n4_1 {16f*cscale}
Nbank_n4_1 bank_n4_1 band1 vss vss nmos_lvt nfin=8 $ two units
Cbank_n4_2 outn bank_n4_2 {32f*cscale}
Nbank_n4_2 bank_n4_2 band2 vss vss nmos_lvt nfin=16 $ four units

* wire load
Cw_p1 p1 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_bank_p1_0 bank_p1_0 vss {cwire}
Cw_bank_p1_1 bank_p1_1 vss {cwire}
Cw_bank_p1_2 bank_p1_2 vss {cwire}
Cw_bank_n1_0 bank_n1_0 vss {cwire}
Cw_bank_n1_1 bank_n1_1 vss {cwire}
Cw_bank_n1_2 bank_n1_2 vss {cwire}
Cw_bank_p2_0 bank_p2_0 vss {cwire}
Cw_bank_p2_1 bank_p2_1 vss {cwire}
Cw_bank_p2_2 bank_p2_2 vss {cwire}
Cw_bank_n2_0 bank_n2_0 vss {cwire}
Cw_bank_n2_1 bank_n2_1 vss {cwire}
Cw_bank_n2_2 bank_n2_2 vss {cwire}
Cw_bank_p3_0 bank_p3_0 vss {cwire}
Cw_bank_p3_1 bank_p3_1 vss {cwire}
Cw_bank_p3_2 bank_p3_2 vss {cwire}
Cw_bank_n3_0 bank_n3_0 vss {cwire}
Cw_bank_n3_1 bank_n3_1 vss {cwire}
Cw_bank_n3_2 bank_n3_2 vss {cwire}
Cw_bank_p4_0 bank_p4_0 vss {cwire}
Cw_bank_p4_1 bank_p4_1 vss {cwire}
Cw_bank_p4_2 bank_p4_2 vss {cwire}
Cw_bank_n4_0 bank_n4_0 vss {cwire}
Cw_bank_n4_1 bank_n4_1 vss {cwire}
Cw_bank_n4_2 bank_n4_2 vss {cwire}

.ends ring
