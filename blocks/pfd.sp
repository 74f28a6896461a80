.subckt pfd ref fb rst up upb dn dnb vdd vss

* up edge cell: a precharged at idle, b falls on the ref edge, up_state = not b
Nup_pre_r up_top clear vdd vdd pmos_lvt nfin=2 $ precharge of a, off while clear is high
Nup_pre_x up_a ref up_top vdd pmos_lvt nfin=2 $ precharge of a only while ref is low, so an edge seen in reset is not counted
Nup_clear up_a clear vss vss nmos_lvt nfin=2 $ clear pulls a low, which sets b high and ends the pulse
Nup_keep_a up_a up_b vdd vdd pmos_lvt nfin=1 l=42n $ weak keeper on a while b is low (a would leak down at 125 C)
Nup_set_p up_b up_a vdd vdd pmos_lvt nfin=3 $ b high while a is low (reset)
Nup_eval_x up_b ref up_foot vss nmos_lvt nfin=3 $ b falls on the rising ref edge
Nup_eval_a up_foot up_a vss vss nmos_lvt nfin=3 $ b falls only while a is high
Nup_keep_b up_b up_state vdd vdd pmos_lvt nfin=1 l=42n $ weak keeper on b while ref is low
Nup_q_p up_state up_b vdd vdd pmos_lvt nfin=4 $ active-high state for the reset nand and the upb chain; with three fins and the two-fin pass gate upb crossed 1 to 2 ps after up
Nup_q_n up_state up_b vss vss nmos_lvt nfin=4 $ active-high state

* up pair: up through a pass gate and three inverters, upb through the state inverter and three more
Nup_tg_n up_pass vdd up_b vss nmos_lvt nfin=2 $ always-on pass gate; with one fin up crossed 1 to 2 ps after upb
Nup_tg_p up_pass vss up_b vdd pmos_lvt nfin=2 $ always-on pass gate
Nup_stage1_p up_stage1 up_pass vdd vdd pmos_lvt nfin=4 $ first stage, the former driver's size, so the pass gate's load is as before
Nup_stage1_n up_stage1 up_pass vss vss nmos_lvt nfin=3 $ first stage
Nup_stage2_p up_stage2 up_stage1 vdd vdd pmos_lvt nfin=8 $ second stage, a fan-out of two
Nup_stage2_n up_stage2 up_stage1 vss vss nmos_lvt nfin=6 $ second stage
Nup_drv_p up up_stage2 vdd vdd pmos_lvt nfin=16 $ up driver, 62 fins of pump switch gate, 20 to 80% in 2.5 to 5 ps
Nup_drv_n up up_stage2 vss vss nmos_lvt nfin=12 $ up driver
Nup_stage1b_p upb_stage1 up_state vdd vdd pmos_lvt nfin=4 $ upb chain, the same as up's
Nup_stage1b_n upb_stage1 up_state vss vss nmos_lvt nfin=3 $ upb chain
Nup_stage2b_p upb_stage2 upb_stage1 vdd vdd pmos_lvt nfin=8 $ upb chain
Nup_stage2b_n upb_stage2 upb_stage1 vss vss nmos_lvt nfin=6 $ upb chain
Nup_drvb_p upb upb_stage2 vdd vdd pmos_lvt nfin=16 $ upb driver, the same as the up driver
Nup_drvb_n upb upb_stage2 vss vss nmos_lvt nfin=12 $ upb driver
Nup_tie1_p upb_stage2 up_stage2 vdd vdd pmos_lvt nfin=2 l=42n $ weak cross-coupled pair pulls the crossings together where the drivers do not override it
Nup_tie1_n upb_stage2 up_stage2 vss vss nmos_lvt nfin=2 l=42n $ weak cross-coupled pair
Nup_tie2_p up_stage2 upb_stage2 vdd vdd pmos_lvt nfin=2 l=42n $ weak cross-coupled pair
Nup_tie2_n up_stage2 upb_stage2 vss vss nmos_lvt nfin=2 l=42n $ weak cross-coupled pair

* dn edge cell: a precharged at idle, b falls on the fb edge, dn_state = not b
Ndn_pre_r dn_top clear vdd vdd pmos_lvt nfin=2 $ precharge of a, off while clear is high
Ndn_pre_x dn_a fb dn_top vdd pmos_lvt nfin=2 $ precharge of a only while fb is low, so an edge seen in reset is not counted
Ndn_clear dn_a clear vss vss nmos_lvt nfin=2 $ clear pulls a low, which sets b high and ends the pulse
Ndn_keep_a dn_a dn_b vdd vdd pmos_lvt nfin=1 l=42n $ weak keeper on a while b is low (a would leak down at 125 C)
Ndn_set_p dn_b dn_a vdd vdd pmos_lvt nfin=3 $ b high while a is low (reset)
Ndn_eval_x dn_b fb dn_foot vss nmos_lvt nfin=3 $ b falls on the rising fb edge
Ndn_eval_a dn_foot dn_a vss vss nmos_lvt nfin=3 $ b falls only while a is high
Ndn_keep_b dn_b dn_state vdd vdd pmos_lvt nfin=1 l=42n $ weak keeper on b while fb is low
Ndn_q_p dn_state dn_b vdd vdd pmos_lvt nfin=4 $ active-high state for the reset nand and the dnb chain; with three fins and the two-fin pass gate dnb crossed 1 to 2 ps after dn
Ndn_q_n dn_state dn_b vss vss nmos_lvt nfin=4 $ active-high state

* dn pair: dn through a pass gate and three inverters, dnb through the state inverter and three more
Ndn_tg_n dn_pass vdd dn_b vss nmos_lvt nfin=2 $ always-on pass gate; with one fin dn crossed 1 to 2 ps after dnb
Ndn_tg_p dn_pass vss dn_b vdd pmos_lvt nfin=2 $ always-on pass gate
Ndn_stage1_p dn_stage1 dn_pass vdd vdd pmos_lvt nfin=4 $ first stage, the former driver's size, so the pass gate's load is as before
Ndn_stage1_n dn_stage1 dn_pass vss vss nmos_lvt nfin=3 $ first stage
Ndn_stage2_p dn_stage2 dn_stage1 vdd vdd pmos_lvt nfin=8 $ second stage, a fan-out of two
Ndn_stage2_n dn_stage2 dn_stage1 vss vss nmos_lvt nfin=6 $ second stage
Ndn_drv_p dn dn_stage2 vdd vdd pmos_lvt nfin=16 $ dn driver, 62 fins of pump switch gate, 20 to 80% in 2.5 to 5 ps
Ndn_drv_n dn dn_stage2 vss vss nmos_lvt nfin=16 $ dn driver; dn's nmos switch gates slow its falling edge, so 16 fins pull down, 12 on up
Ndn_stage1b_p dnb_stage1 dn_state vdd vdd pmos_lvt nfin=4 $ dnb chain, the same as dn's
Ndn_stage1b_n dnb_stage1 dn_state vss vss nmos_lvt nfin=3 $ dnb chain
Ndn_stage2b_p dnb_stage2 dnb_stage1 vdd vdd pmos_lvt nfin=8 $ dnb chain
Ndn_stage2b_n dnb_stage2 dnb_stage1 vss vss nmos_lvt nfin=6 $ dnb chain
Ndn_drvb_p dnb dnb_stage2 vdd vdd pmos_lvt nfin=16 $ dnb driver, the same as the dn driver
Ndn_drvb_n dnb dnb_stage2 vss vss nmos_lvt nfin=16 $ dnb driver
Ndn_tie1_p dnb_stage2 dn_stage2 vdd vdd pmos_lvt nfin=2 l=42n $ weak cross-coupled pair pulls the crossings together where the drivers do not override it
Ndn_tie1_n dnb_stage2 dn_stage2 vss vss nmos_lvt nfin=2 l=42n $ weak cross-coupled pair
Ndn_tie2_p dn_stage2 dnb_stage2 vdd vdd pmos_lvt nfin=2 l=42n $ weak cross-coupled pair
Ndn_tie2_n dn_stage2 dnb_stage2 vss vss nmos_lvt nfin=2 l=42n $ weak cross-coupled pair

* both high, delayed
Nboth_pa both_n up_state vdd vdd pmos_lvt nfin=1 $ nand of the two states
Nboth_pb both_n dn_state vdd vdd pmos_lvt nfin=1 $ nand of the two states
Nboth_na both_n up_state both_mid vss nmos_lvt nfin=2 $ nand pull-down
Nboth_nb both_mid dn_state vss vss nmos_lvt nfin=2 $ nand pull-down
Ndelay1_p delay1 both_n vdd vdd pmos_lvt nfin=1 l=48n $ reset delay, sets the pulse width with the nand and the edge cells
Ndelay1_n delay1 both_n vss vss nmos_lvt nfin=1 l=48n $ reset delay
Ndelay2_p delay2 delay1 vdd vdd pmos_lvt nfin=5 l=48n $ reset delay; five fins load the first stage to centre the pulse in 40 to 80 ps
Ndelay2_n delay2 delay1 vss vss nmos_lvt nfin=5 l=48n $ reset delay

* clear = delayed both-high or rst
Nrstb_p rstb rst vdd vdd pmos_lvt nfin=1 $ rst inverted
Nrstb_n rstb rst vss vss nmos_lvt nfin=1 $ rst inverted
Nclear_pa clear delay2 vdd vdd pmos_lvt nfin=3 $ clear nand, drives both edge cells
Nclear_pb clear rstb vdd vdd pmos_lvt nfin=3 $ clear nand, high while rst is high
Nclear_na clear delay2 clear_mid vss nmos_lvt nfin=3 $ clear nand pull-down
Nclear_nb clear_mid rstb vss vss nmos_lvt nfin=3 $ clear nand pull-down

* wire load
Cw_up_top up_top vss {cwire}
Cw_up_a up_a vss {cwire}
Cw_up_b up_b vss {cwire}
Cw_up_foot up_foot vss {cwire}
Cw_up_state up_state vss {cwire}
Cw_up_pass up_pass vss {cwire}
Cw_up_stage1 up_stage1 vss {cwire}
Cw_up_stage2 up_stage2 vss {cwire}
Cw_upb_stage1 upb_stage1 vss {cwire}
Cw_upb_stage2 upb_stage2 vss {cwire}
Cw_dn_top dn_top vss {cwire}
Cw_dn_a dn_a vss {cwire}
Cw_dn_b dn_b vss {cwire}
Cw_dn_foot dn_foot vss {cwire}
Cw_dn_state dn_state vss {cwire}
Cw_dn_pass dn_pass vss {cwire}
Cw_dn_stage1 dn_stage1 vss {cwire}
Cw_dn_stage2 dn_stage2 vss {cwire}
Cw_dnb_stage1 dnb_stage1 vss {cwire}
Cw_dnb_stage2 dnb_stage2 vss {cwire}
Cw_both_n both_n vss {cwire}
Cw_both_mid both_mid vss {cwire}
Cw_delay1 delay1 vss {cwire}
Cw_delay2 delay2 vss {cwire}
Cw_rstb rstb vss {cwire}
Cw_clear clear vss {cwire}
Cw_clear_mid clear_mid vss {cwire}

.ends pfd
