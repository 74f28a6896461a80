* charge pump with a temperature-following bias, degenerated replica-matched sources and sinks, and a dump follower

.subckt cp_bit up upb dn dnb vctrl dump code vbp vbns vdd vss weight=1
Nci codeb code vss vss nmos_lvt nfin=1 $ code inverter
Ncp codeb code vdd vdd pmos_lvt nfin=1 $ code inverter

* gate selection
Ngpn vbp code gate_p vss nmos_slvt nfin=1 $ passes vbp, static, no current
Ngpp vbp codeb gate_p vdd pmos_slvt nfin=1 $ passes vbp, static, no current
Ngpu gate_p code vdd vdd pmos_lvt nfin=1 $ holds an unused source off
Ngnn vbns code gate_n vss nmos_slvt nfin=1 $ passes vbns, static, no current
Ngnp vbns codeb gate_n vdd pmos_slvt nfin=1 $ passes vbns, static, no current
Ngnd gate_n codeb vss vss nmos_lvt nfin=1 $ holds an unused sink off

* source and sink, 2 uA a unit
Nsrc psum gate_p psrc vdd pmos_rvt nfin={4*weight} l=42n $ 0.5 uA a fin, 4 fins a unit, gds/id 0.65 /V at 0.2 V vsd, ss (tables/gmid_ss.csv); rvt for low off-cell leakage
Rsrc vdd psrc {25k/weight*rscale} $ 50 mV of degeneration, gm r 1.1 at gm/id 22.6 (tables/gmid_tt.csv), halves the current's threshold sensitivity
Nsnk nsum gate_n nsnk vss nmos_rvt nfin={4*weight} l=84n $ 0.5 uA a fin, 4 fins a unit at twice the length, so the 42 nm sink's w/l and vgs (1 uA a fin, gds/id 0.27 /V at 0.35 V vds, tables/gmid_tt.csv) with half its offset variance; rvt for low off-cell leakage
Rsnk nsnk vss {50k/weight*rscale} $ 100 mV of degeneration, gm r 2.5 at gm/id 24.8 (dc sweep at 84 nm; 23.7 at 42 nm in tables/gmid_tt.csv), cuts the threshold sensitivity by 3.5

* steering
Nupo vctrl upb psum vdd pmos_slvt nfin={2*weight} $ up on: source into vctrl
Nupd dump up psum vdd pmos_slvt nfin={2*weight} $ up off: source into dump
Ndno vctrl dn nsum vss nmos_slvt nfin={2*weight} $ dn on: sink from vctrl
Ndnd dump dnb nsum vss nmos_slvt nfin={2*weight} $ dn off: sink from dump

Cw_codeb codeb vss {cwire}
Cw_gate_p gate_p vss {cwire}
Cw_gate_n gate_n vss {cwire}
Cw_psum psum vss {cwire}
Cw_psrc psrc vss {cwire}
Cw_nsum nsum vss {cwire}
Cw_nsnk nsnk vss {cwire}
.ends cp_bit

.subckt cp up upb dn dnb vctrl ibias icp0 icp1 icp2 icp3 icp4 en vbn vdd vss
Nei enb en vss vss nmos_lvt nfin=1 $ enable inverter
Nep enb en vdd vdd pmos_lvt nfin=1 $ enable inverter

* bias input; the 10 uA enters at ibias and leaves through the vbn diode
Rbin ibias vbn {2k*rscale} $ bias line from the pin to the diode, in place of an enable gate at zero drain-source voltage
Nbd vbn vbn vss vss nmos_lvt nfin=2 l=42n $ vbn interface diode, 10 uA, 5 uA a fin, vgs 0.37 V (tables/gmid_tt.csv)
Cvbn vbn vss {100f*cscale} $ bias-line decoupling, a gate capacitor of 0.1 pF; more slows the wake, since ibias alone charges it
Nbo ibias enb vss vss nmos_lvt nfin=2 $ standby: takes ibias to vss
Nbf vbn enb vss vss nmos_lvt nfin=1 $ standby: removes vbn

* pmos copy of ibias
Nrm vbpr vbn vss vss nmos_lvt nfin=2 l=42n $ 10 uA copy of vbn
Nrp vbpr vbpr vdd vdd pmos_lvt nfin=20 l=42n $ 0.5 uA a fin
Nrpu vbpr en vdd vdd pmos_lvt nfin=1 $ standby: pmos reference off

* temperature-following current: a beta-multiplier core in weak inversion gives n ut ln(8) / r, which rises
* 1.72 times from -40 to 125 c at every corner; 2.5 times it less 2 uA of ibias rises 1.9 to 2 times, as the
* ring's gain falls
Nkp core_a core_a vdd vdd pmos_lvt nfin=20 l=42n $ core mirror diode, 0.25 uA a fin at tt 25 c
Nkq core_b core_a vdd vdd pmos_lvt nfin=20 l=42n $ core mirror
Nkn core_b core_b vss vss nmos_lvt nfin=20 l=42n $ core diode, 0.25 uA a fin, weak inversion (tables/gmid_tt.csv)
Nkw core_a core_b core_s vss nmos_lvt nfin=160 l=42n $ eight times the diode, so 64 mV of vgs difference at 25 c
Rcore core_s vss {12.8k*rscale} $ 64 mV over 5 uA; icp goes nearly as 1/r, so icp r1 spreads little with rscale
Nks core_b vbpr vdd vdd pmos_lvt nfin=1 l=42n $ start-up, 0.5 uA of ibias keeps the core off its zero-current state
Nkpu core_a en vdd vdd pmos_lvt nfin=1 $ standby: core off
Nknd core_b enb vss vss nmos_lvt nfin=1 $ standby: core off

* nmos bias: 2.5 times the core less a fixed share of ibias
Nrc vbnp core_a vdd vdd pmos_lvt nfin=50 l=42n $ 12.4 uA at tt 25 c
Nshare vsub vbpr vdd vdd pmos_lvt nfin=4 l=42n $ 2 uA of ibias; its size sets how steeply icp rises with temperature
Nshare_diode vsub vsub vss vss nmos_rvt nfin=8 l=42n $ share diode, 0.25 uA a fin so that the sink line can take a share of 5 fins
Nshare_sink vbnp vsub vss vss nmos_rvt nfin=8 l=42n $ takes the share from the vbnp diode
Nshare_off vsub enb vss vss nmos_lvt nfin=1 $ standby: share off
Nnd vbnp vbnp vss vss nmos_rvt nfin=11 l=42n $ 10.4 uA at tt 25 c, 1 uA a fin, 0.6 to 1.9 times that over temperature and corner; trim tail, npf and follower sink
Nndo vbnp enb vss vss nmos_lvt nfin=1 $ standby: nmos pump bias off

* sink bias, degenerated like the sinks; the trim tail has no headroom for that, so it stays on vbnp
Nrcs vbns core_a vdd vdd pmos_lvt nfin=25 l=42n $ half of nrc, 6.2 uA at tt 25 c; the fin count sets the unit to 1.96 uA
Nshare_sink_half vbns vsub vss vss nmos_rvt nfin=5 l=42n $ 1.25 uA, a fifth of nrcs; a sixth, as on vbnp, rose 3% less from -40 to 125 c
Nnds vbns vbns nds vss nmos_rvt nfin=10 l=84n $ 4.95 uA at tt 25 c, 0.5 uA a fin at 84 nm like the sinks
Rnds nds vss {20k*rscale} $ 100 mV, the sinks' degeneration
Nndso vbns enb vss vss nmos_lvt nfin=1 $ standby: sink bias off

* pmos pump bias, trimmed by the replica loop
Npd vbp vbp pds vdd pmos_rvt nfin=28 l=42n $ 14.5 uA nominal, 0.5 uA a fin like the sources
Rpd vdd pds {3.57k*rscale} $ 50 mV, the sources' degeneration
Npf vbp vbns pfs vss nmos_rvt nfin=22 l=84n $ fixed 11 uA of the diode current, 0.5 uA a fin at 84 nm on the sink line so that it moves with the sinks that the replica matches; on vbnp its offsets and the line's ran the trim pair out of its range
Rpf pfs vss {9.09k*rscale} $ the sinks' degeneration, 200k over the fins
Ncn vbp dump corr vss nmos_slvt nfin=4 l=42n $ trim pair, takes the rest of the diode current; slvt for headroom at 0.32 V
Ncr vdd rep corr vss nmos_slvt nfin=4 l=42n $ trim pair, replica side
Nct corr vbnp vss vss nmos_rvt nfin=8 l=42n $ 8 uA trim tail, +-4 uA range
Npu vbp en vdd vdd pmos_lvt nfin=1 $ standby: pmos pump bias off

* replica of sixteen units, both switches on; its offsets move every code's up current against its dn current, and
* sixteen units' fins halve their variance against eight
Nrs rsum vbp rps vdd pmos_rvt nfin=64 l=42n $ replica source, sixteen units, 0.5 uA a fin like the sources
Rrs vdd rps {1.5625k*rscale} $ the sources' degeneration, 100k over the fins
Nrsw rep vss rsum vdd pmos_slvt nfin=32 $ replica of the up switch, on
Nrnw rep vdd rnsum vss nmos_slvt nfin=32 $ replica of the dn switch, on
Nrn rnsum vbns rns vss nmos_rvt nfin=64 l=84n $ replica sink, sixteen units, 0.5 uA a fin at 84 nm like the sinks
Rrn rns vss {3.125k*rscale} $ the sinks' degeneration, 200k over the fins
Crep rep vss {80f*cscale} $ dominant pole of the trim loop, doubled with the replica's transconductance
Nrd rep enb vss vss nmos_lvt nfin=1 $ standby: replica node held low

* dump follower, first stage
Nfr vbnf vbpr vdd vdd pmos_lvt nfin=20 l=42n $ 10 uA of ibias for a tail that does not follow temperature
Nfd vbnf vbnf vss vss nmos_rvt nfin=10 l=42n $ fixed tail diode, 1 uA a fin like vbnp at tt 25 c
Nfdo vbnf enb vss vss nmos_lvt nfin=1 $ standby: fixed tail off
Nft ftail vbnf vss vss nmos_rvt nfin=10 l=42n $ 10 uA tail, fixed, so that the follower wakes as fast when cold
Nfa fmirror dump ftail vss nmos_slvt nfin=8 l=42n $ feedback input, 0.6 uA a fin, vgs 0.21 V at ff leaves the tail its headroom at 0.32 V (tables/gmid_ff.csv)
Nfb fout vctrl ftail vss nmos_slvt nfin=8 l=42n $ vctrl input, gm/id 28 (tables/gmid_tt.csv)
Nfla fmirror fmirror vdd vdd pmos_lvt nfin=8 l=42n $ mirror load, 0.63 uA a fin like the output stage
Nflb fout fmirror vdd vdd pmos_lvt nfin=8 l=42n $ mirror load
Nfu fout en vdd vdd pmos_lvt nfin=1 $ standby: output stage off

* dump follower, output stage
Nfo dump fout vdd vdd pmos_lvt nfin=112 l=42n $ 70 uA idle, sources up to 130 uA at 0.2 V vsd
Nfs dump vbnp vss vss nmos_rvt nfin=70 l=42n $ 70 uA sink, covers the 62 uA full-scale up current
Cc fout fzero {1p*cscale} $ miller compensation
Rz fzero dump {5k*rscale} $ moves the miller zero into the left half-plane
Cdump dump vss {300f*cscale} $ holds dump through switching edges
Nsn vctrl enb dump vss nmos_lvt nfin=1 $ standby: dump tied to vctrl, so the off vctrl switches see no drain-source voltage
Nsp vctrl en dump vdd pmos_lvt nfin=1 $ standby: pmos half of the tie

* binary-weighted cells
Xb0 up upb dn dnb vctrl dump icp0 vbp vbns vdd vss cp_bit weight=1
Xb1 up upb dn dnb vctrl dump icp1 vbp vbns vdd vss cp_bit weight=2
Xb2 up upb dn dnb vctrl dump icp2 vbp vbns vdd vss cp_bit weight=4
Xb3 up upb dn dnb vctrl dump icp3 vbp vbns vdd vss cp_bit weight=8
Xb4 up upb dn dnb vctrl dump icp4 vbp vbns vdd vss cp_bit weight=16

Cw_enb enb vss {cwire}
Cw_vbpr vbpr vss {cwire}
Cw_core_a core_a vss {cwire}
Cw_core_b core_b vss {cwire}
Cw_core_s core_s vss {cwire}
Cw_vsub vsub vss {cwire}
Cw_vbnp vbnp vss {cwire}
Cw_vbns vbns vss {cwire}
Cw_nds nds vss {cwire}
Cw_pds pds vss {cwire}
Cw_pfs pfs vss {cwire}
Cw_rps rps vss {cwire}
Cw_rns rns vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_corr corr vss {cwire}
Cw_rsum rsum vss {cwire}
Cw_rep rep vss {cwire}
Cw_rnsum rnsum vss {cwire}
Cw_ftail ftail vss {cwire}
Cw_vbnf vbnf vss {cwire}
Cw_fmirror fmirror vss {cwire}
Cw_fout fout vss {cwire}
Cw_fzero fzero vss {cwire}
Cw_dump dump vss {cwire}
.ends cp
