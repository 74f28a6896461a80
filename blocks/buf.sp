.subckt buf inp inn clkout clkdiv vdd vss

* ac coupling from the ring
* the ring swing (0.32 to 0.46 V) is far below the supply trip point, so each phase is coupled onto a self-biased inverter
Ccouple_p inp gate_p {10f*cscale} $ 10 fF against about 1 fF of gate passes 90% of the swing
Ccouple_n inn gate_n {10f*cscale} $ as ccouple_p

* self-biased input inverters
Nself_pp amp_p gate_p vdd vdd pmos_lvt nfin=3 $ 3:2 against the nmos balances rise and fall at 0.7 V (tables/delay_tt.csv, tr 3.7 ps against tf 3.2 ps at equal fins)
Nself_np amp_p gate_p vss vss nmos_lvt nfin=2 $ input inverter, as nself_pp
Rself_p amp_p gate_p {200k*rscale} $ holds the mean of amp_p at the trip point, so the duty cycle comes out near 50%; r*c of about 2 ns is long against a 0.67 ns cycle at 1.5 GHz and settles within a few ns
Nself_pn amp_n gate_n vdd vdd pmos_lvt nfin=3 $ input inverter, as nself_pp
Nself_nn amp_n gate_n vss vss nmos_lvt nfin=2 $ input inverter, as nself_pp
Rself_n amp_n gate_n {200k*rscale} $ as rself_p

* second stage, held complementary
Nsquare_pp square_p amp_p vdd vdd pmos_lvt nfin=6 $ same 3:2 ratio, so its trip point is the self-biased level of amp_p
Nsquare_np square_p amp_p vss vss nmos_lvt nfin=4 $ second stage, as nsquare_pp
Nsquare_pn square_n amp_n vdd vdd pmos_lvt nfin=6 $ second stage, as nsquare_pp
Nsquare_nn square_n amp_n vss vss nmos_lvt nfin=4 $ second stage, as nsquare_pp
Nhold_pp square_p square_n vdd vdd pmos_lvt nfin=1 $ weak latch keeps the two phases complementary
Nhold_np square_p square_n vss vss nmos_lvt nfin=1 $ weak latch, as nhold_pp
Nhold_pn square_n square_p vdd vdd pmos_lvt nfin=1 $ weak latch, as nhold_pp
Nhold_nn square_n square_p vss vss nmos_lvt nfin=1 $ weak latch, as nhold_pp

* tile clock driver, BUFx12f input and 10 fF of wire
Nclock_pp clock_pre square_p vdd vdd pmos_lvt nfin=5 $ predriver, fan-out about 3
Nclock_np clock_pre square_p vss vss nmos_lvt nfin=4 $ predriver, as nclock_pp
Nclock_po clkout clock_pre vdd vdd pmos_lvt nfin=14 $ drives the BUFx12f input and 10 fF of wire
Nclock_no clkout clock_pre vss vss nmos_lvt nfin=12 $ output driver, as nclock_po

* divider driver, first TSPC stage
Ndivide_pp divide_pre square_n vdd vdd pmos_lvt nfin=5 $ same predriver as the tile clock, so both phases carry equal load
Ndivide_np divide_pre square_n vss vss nmos_lvt nfin=4 $ predriver, as ndivide_pp
Ndivide_po clkdiv divide_pre vdd vdd pmos_lvt nfin=6 $ drives a few fins of TSPC clock gates
Ndivide_no clkdiv divide_pre vss vss nmos_lvt nfin=5 $ output driver, as ndivide_po

* wire load
Cw_gate_p gate_p vss {cwire}
Cw_gate_n gate_n vss {cwire}
Cw_amp_p amp_p vss {cwire}
Cw_amp_n amp_n vss {cwire}
Cw_square_p square_p vss {cwire}
Cw_square_n square_n vss {cwire}
Cw_clock_pre clock_pre vss {cwire}
Cw_divide_pre divide_pre vss {cwire}

.ends buf
