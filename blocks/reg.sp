.subckt reg vctrl vreg vbn en vdd vss

* error amplifier
Npair_sense mirror vreg tail vss nmos_lvt nfin=384 $ vreg on the diode side makes the loop through the pass device negative; 0.16 uA a fin, vgs 0.22 V at ff -40 C leaves the tail 0.1 V (tables/gmid_ff.csv)
Npair_ref drive vctrl tail vss nmos_lvt nfin=384 $ matches npair_sense
Ntail tail bias vss vss nmos_lvt nfin=24 l=42n $ 120 uA, 12 times the 10 uA vbn diode
Nload_diode mirror mirror vdd vdd pmos_slvt nfin=160 l=42n $ 0.4 uA a fin, weak inversion, so the output side stays saturated down to 0.13 V source-drain at ss (tables/gmid_ss.csv)
Nload_out drive mirror vdd vdd pmos_slvt nfin=160 l=42n $ matches nload_diode

* pass device and rail decoupling
Npass vreg drive vdd vdd pmos_slvt nfin=360 $ 1.5 mA at ss 125 C with 0.2 V dropout and 0.3 V source-gate, 4.2 uA a fin (tables/gmid_ss.csv)
Nbleed vreg bias vss vss nmos_lvt nfin=40 l=42n $ 200 uA standing load, 20 times the vbn diode, keeps the pass device's gm up when the ring draws little
* the 5 ohm in series with the rail capacitor puts a zero near the loop's crossing, which holds the margin
* at ff -40 C where the amplifier's gain is highest; the 5 pF bypass keeps the ring's edge currents off it
Cdec vreg zero {145p*cscale}
Resr zero vss {5*rscale}
Cbypass vreg vss {5p*cscale}

* enable
Ninv_n standby en vss vss nmos_lvt nfin=2 $ standby is en inverted
Ninv_p standby en vdd vdd pmos_lvt nfin=2 $ standby is en inverted
* vbn reaches the tail gate through a 10 ns low-pass rather than a pass gate, whose devices at zero drain-source
* voltage stopped ring runs with a time step too small; the filter also keeps vreg ripple off vbn. The pump stays on
* through standby, and the standby pull-down draws vbn over the resistor from the pump's 10 uA diode, so the
* resistor is large: 2 uA at 0.39 V, where 20 kohm took 18 uA and left vbn at 0.24 V
Rbias vbn bias {200k*rscale}
Cbias bias vss {50f*cscale}
Nbias_off bias standby vss vss nmos_lvt nfin=4 $ tail and standing load off in standby, 200 times below the filter resistor
Ngate_up drive en vdd vdd pmos_lvt nfin=4 $ pass device off in standby

* wire load
Cw_tail tail vss {cwire}
Cw_mirror mirror vss {cwire}
Cw_drive drive vss {cwire}
Cw_zero zero vss {cwire}
Cw_bias bias vss {cwire}
Cw_standby standby vss {cwire}

.ends reg
