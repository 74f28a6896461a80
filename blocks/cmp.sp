.subckt cmp inp inn clk swap outp outn vdd vss

* input swap: plus is inp while swap is low, inn while swap is high
Ninv_swap_n swapb swap vss vss nmos_lvt nfin=2 $ swapb is swap inverted
Ninv_swap_p swapb swap vdd vdd pmos_lvt nfin=2 $ swapb is swap inverted
Nswap_pp_n plus swapb inp vss nmos_slvt nfin=8 $ inp to plus, swap low; slvt for low resistance at 0.46 v; the gates' mismatch does not change sign with swap, so eight fins halve its sigma and give about 1 kohm a gate against 4 k for two (tables/gmid_tt.csv, 0.39 v)
Nswap_pp_p plus swap inp vdd pmos_slvt nfin=8 $ inp to plus, swap low
Nswap_pn_n plus swap inn vss nmos_slvt nfin=8 $ inn to plus, swap high
Nswap_pn_p plus swapb inn vdd pmos_slvt nfin=8 $ inn to plus, swap high
Nswap_mn_n minus swapb inn vss nmos_slvt nfin=8 $ inn to minus, swap low
Nswap_mn_p minus swap inn vdd pmos_slvt nfin=8 $ inn to minus, swap low
Nswap_mp_n minus swap inp vss nmos_slvt nfin=8 $ inp to minus, swap high
Nswap_mp_p minus swapb inp vdd pmos_slvt nfin=8 $ inp to minus, swap high

* preamplifier: the latch kicks its outputs, not the swap gates, and it holds the latch's common mode
Rbias vdd bias {150k*rscale} $ 2.9 ua at tt, (vdd - 0.27 v) over 150k; the block has no bias pin
Nbias bias bias vss vss nmos_lvt nfin=2 $ diode of the tail mirror, 0.27 v at 1.4 ua a fin
Npre_tail pre_tail bias vss vss nmos_lvt nfin=2 $ copies the reference 1:1; 0.15 v across it at 0.32 v input, ff cold
Npre_plus pre_minus plus pre_tail vss nmos_slvt nfin=8 $ 0.18 ua a fin, gm/id 34 (tables/gmid_tt.csv): weak inversion, so its offset is the threshold mismatch at any common mode; eight fins for 7.5 mv across the pair
Npre_minus pre_plus minus pre_tail vss nmos_slvt nfin=8 $ matches npre_plus
Npre_load_plus pre_plus pre_plus vdd vdd pmos_slvt nfin=1 l=42n $ diode at 0.26 v vsg and gm/id 16 to 17 at 1.45 ua (tables/gmid_tt.csv), a gain near 2.0; slvt puts the outputs at 0.45 v at tt, so the pair keeps 0.2 v across it and its gain does not move with the input level
Npre_load_minus pre_minus pre_minus vdd vdd pmos_slvt nfin=1 l=42n $ matches npre_load_plus

* strongarm latch: clk high evaluates, clk low resets every node to vdd
Ntail tail clk vss vss nmos_lvt nfin=4 $ evaluation switch, sized with the pair
Ninput_plus drain_plus pre_plus tail vss nmos_slvt nfin=4 $ slvt nmos pair, 20 ua a fin at the preamplifier's 0.45 v (tables/gmid_tt.csv); four fins keep the kickback small
Ninput_minus drain_minus pre_minus tail vss nmos_slvt nfin=4 $ matches ninput_plus
Nlatch_n_low low high drain_plus vss nmos_lvt nfin=4 $ regenerative nmos pair
Nlatch_n_high high low drain_minus vss nmos_lvt nfin=4 $ regenerative nmos pair
Nlatch_p_low low high vdd vdd pmos_lvt nfin=4 $ regenerative pmos pair
Nlatch_p_high high low vdd vdd pmos_lvt nfin=4 $ regenerative pmos pair
Nreset_low low clk vdd vdd pmos_lvt nfin=2 $ reset
Nreset_high high clk vdd vdd pmos_lvt nfin=2 $ reset
Nreset_plus drain_plus clk vdd vdd pmos_lvt nfin=2 $ reset of the pair drains removes memory between decisions
Nreset_minus drain_minus clk vdd vdd pmos_lvt nfin=2 $ reset of the pair drains removes memory between decisions

* latch node inverters: each latch node sees one fixed gate load whatever the sr latch holds
Ninv_low_n lowb low vss vss nmos_lvt nfin=2 $ lowb rises when plus is above minus
Ninv_low_p lowb low vdd vdd pmos_lvt nfin=2 $ lowb rises when plus is above minus
Ninv_high_n highb high vss vss nmos_lvt nfin=2 $ highb rises when minus is above plus
Ninv_high_p highb high vdd vdd pmos_lvt nfin=2 $ highb rises when minus is above plus

* sr latch of two nor gates: lowb clears outn, highb clears outp, reset holds both
Nset_p_a set_stack highb vdd vdd pmos_lvt nfin=4 $ nor of highb and outn, series pmos
Nset_p_b outp outn set_stack vdd pmos_lvt nfin=4 $ nor of highb and outn, series pmos
Nset_n_a outp highb vss vss nmos_lvt nfin=2 $ nor of highb and outn
Nset_n_b outp outn vss vss nmos_lvt nfin=2 $ nor of highb and outn
Nclear_p_a clear_stack lowb vdd vdd pmos_lvt nfin=4 $ nor of lowb and outp, series pmos
Nclear_p_b outn outp clear_stack vdd pmos_lvt nfin=4 $ nor of lowb and outp, series pmos
Nclear_n_a outn lowb vss vss nmos_lvt nfin=2 $ nor of lowb and outp
Nclear_n_b outn outp vss vss nmos_lvt nfin=2 $ nor of lowb and outp

* wire load
Cw_swapb swapb vss {cwire}
Cw_plus plus vss {cwire}
Cw_minus minus vss {cwire}
Cw_tail tail vss {cwire}
Cw_bias bias vss {cwire}
Cw_pre_tail pre_tail vss {cwire}
Cw_pre_plus pre_plus vss {cwire}
Cw_pre_minus pre_minus vss {cwire}
Cw_drain_plus drain_plus vss {cwire}
Cw_drain_minus drain_minus vss {cwire}
Cw_low low vss {cwire}
Cw_high high vss {cwire}
Cw_lowb lowb vss {cwire}
Cw_highb highb vss {cwire}
Cw_set_stack set_stack vss {cwire}
Cw_clear_stack clear_stack vss {cwire}

.ends cmp
