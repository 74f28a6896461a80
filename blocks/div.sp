.subckt div_tspc a b clk rst rstb qb vdd vss
Nin_pa pull a vdd vdd pmos_lvt nfin=2 $ input pull-up, parallel pair of the nand
Nin_pb pull b vdd vdd pmos_lvt nfin=2 $ input pull-up, parallel pair of the nand
Nin_pc first clk pull vdd pmos_lvt nfin=2 $ first stage follows the inputs while clk is low
Nin_na first a stack vss nmos_lvt nfin=2 $ nand pull-down
Nin_nb stack b vss vss nmos_lvt nfin=2 $ nand pull-down
Nmid_pc charge clk vdd vdd pmos_lvt nfin=2 $ precharge of the middle node while clk is low
Nmid_pr middle rst charge vdd pmos_lvt nfin=2 $ breaks the precharge in reset
Nmid_n middle first foot vss nmos_lvt nfin=4 $ evaluates on the rising clk, twice the output stack's drive so that middle falls before qb can follow clk down
Nmid_nc foot clk vss vss nmos_lvt nfin=4 $ clocked foot, as nmid_n
Nmid_reset middle rst vss vss nmos_lvt nfin=1 $ holds the middle node low in reset, so qb is high and stays high until a full clk cycle after release
Nout_p qb middle vdd vdd pmos_lvt nfin=2 $ output stage
Nout_nc qb clk tail vss nmos_lvt nfin=1 $ output stage, clocked; one fin keeps the dip of a high qb at each rising clk above vdd/2 with twice the wire load
Nout_n tail middle vss vss nmos_lvt nfin=1 $ output stage, as nout_nc
Cw_pull pull vss {cwire}
Cw_first first vss {cwire}
Cw_stack stack vss {cwire}
Cw_charge charge vss {cwire}
Cw_middle middle vss {cwire}
Cw_foot foot vss {cwire}
Cw_tail tail vss {cwire}
.ends div_tspc

.subckt div_inv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=1 $ static logic at the prescaled rate, minimum size
Nn y a vss vss nmos_lvt nfin=1 $ static logic, minimum size
.ends div_inv

.subckt div_nand a b y vdd vss
Npa y a vdd vdd pmos_lvt nfin=1 $ minimum-size nand
Npb y b vdd vdd pmos_lvt nfin=1 $ minimum-size nand
Nna y a stack vss nmos_lvt nfin=2 $ series pull-down at twice the width
Nnb stack b vss vss nmos_lvt nfin=2 $ series pull-down at twice the width
Cw_stack stack vss {cwire}
.ends div_nand

.subckt div_and a b y vdd vss
Xnand a b nand vdd vss div_nand
Xinv nand y vdd vss div_inv
Cw_nand nand vss {cwire}
.ends div_and

.subckt div_xor a b y vdd vss
Nnor_pa series a vdd vdd pmos_lvt nfin=2 $ nor of the inputs, series pull-up at twice the width
Nnor_pb nor b series vdd pmos_lvt nfin=2 $ nor series pull-up
Nnor_na nor a vss vss nmos_lvt nfin=1 $ nor pull-down
Nnor_nb nor b vss vss nmos_lvt nfin=1 $ nor pull-down
Naoi_pa upper a vdd vdd pmos_lvt nfin=2 $ aoi21 y = not(a b + nor): parallel pull-up of a and b
Naoi_pb upper b vdd vdd pmos_lvt nfin=2 $ aoi21 parallel pull-up
Naoi_pc y nor upper vdd pmos_lvt nfin=2 $ aoi21 series pull-up
Naoi_na y a lower vss nmos_lvt nfin=2 $ aoi21 series pull-down of a and b
Naoi_nb lower b vss vss nmos_lvt nfin=2 $ aoi21 series pull-down
Naoi_nc y nor vss vss nmos_lvt nfin=1 $ aoi21 pull-down of the nor
Cw_series series vss {cwire}
Cw_nor nor vss {cwire}
Cw_upper upper vss {cwire}
Cw_lower lower vss {cwire}
.ends div_xor

.subckt div_xnor a b y vdd vss
Xxor a b xor vdd vss div_xor
Xinv xor y vdd vss div_inv
Cw_xor xor vss {cwire}
.ends div_xnor

.subckt div_latch d open q vdd vss
Nopen_p shut open vdd vdd pmos_lvt nfin=1 $ open inverted
Nopen_n shut open vss vss nmos_lvt nfin=1 $ open inverted
Npass_n store open d vss nmos_lvt nfin=1 $ input pass gate, on while open is high
Npass_p store shut d vdd pmos_lvt nfin=1 $ input pass gate
Nstore_p qb store vdd vdd pmos_lvt nfin=1 $ storage inverter
Nstore_n qb store vss vss nmos_lvt nfin=1 $ storage inverter
Nout_p q qb vdd vdd pmos_lvt nfin=1 $ output inverter
Nout_n q qb vss vss nmos_lvt nfin=1 $ output inverter
Nhold_p hold_p qb vdd vdd pmos_lvt nfin=1 $ clocked feedback inverter holds store while shut
Nhold_pc store open hold_p vdd pmos_lvt nfin=1 $ feedback off while open
Nhold_nc store shut hold_n vss nmos_lvt nfin=1 $ feedback off while open
Nhold_n hold_n qb vss vss nmos_lvt nfin=1 $ clocked feedback inverter
Cw_shut shut vss {cwire}
Cw_store store vss {cwire}
Cw_qb qb vss {cwire}
Cw_hold_p hold_p vss {cwire}
Cw_hold_n hold_n vss {cwire}
.ends div_latch

.subckt div_latchset d open shut set q vdd vss
Npass_n store open d vss nmos_lvt nfin=1 $ input pass gate, on while open is high
Npass_p store shut d vdd pmos_lvt nfin=1 $ input pass gate
Nnor_pa nor_stack store vdd vdd pmos_lvt nfin=2 $ qb is nor(store, set), series pull-up at twice the width
Nnor_pb qb set nor_stack vdd pmos_lvt nfin=2 $ nor series pull-up
Nnor_na qb store vss vss nmos_lvt nfin=1 $ nor pull-down
Nnor_nb qb set vss vss nmos_lvt nfin=1 $ set pulls qb low, so q is high at once whatever the clock does
Nout_p q qb vdd vdd pmos_lvt nfin=1 $ output inverter
Nout_n q qb vss vss nmos_lvt nfin=1 $ output inverter
Nhold_p hold_p qb vdd vdd pmos_lvt nfin=1 $ clocked feedback inverter holds store while shut
Nhold_pc store open hold_p vdd pmos_lvt nfin=1 $ feedback off while open
Nhold_nc store shut hold_n vss nmos_lvt nfin=1 $ feedback off while open
Nhold_n hold_n qb vss vss nmos_lvt nfin=1 $ clocked feedback inverter
Cw_store store vss {cwire}
Cw_nor_stack nor_stack vss {cwire}
Cw_qb qb vss {cwire}
Cw_hold_p hold_p vss {cwire}
Cw_hold_n hold_n vss {cwire}
.ends div_latchset

.subckt div_output terminal prescaled rsti rstb fbb fb vdd vss
Xflop terminal vdd prescaled rsti rstb fbb vdd vss div_tspc
Nfb_p fb fbb vdd vdd pmos_lvt nfin=4 $ fb driver, the pfd's edge cell and its wire
Nfb_n fb fbb vss vss nmos_lvt nfin=3 $ fb driver
.ends div_output

.subckt div clk rst r0 r1 r2 r3 fb vdd vss

* reset synchroniser: rst sets it at once, and its release reaches the flops just after the second falling
* clk edge, half a cycle before the rising edge that starts the count
Nclkb_p clkb clk vdd vdd pmos_lvt nfin=1 $ local clock for the synchroniser, so clk carries one small gate
Nclkb_n clkb clk vss vss nmos_lvt nfin=1 $ local clock for the synchroniser
Nclkd_p clkd clkb vdd vdd pmos_lvt nfin=2 $ drives eight one-fin gates
Nclkd_n clkd clkb vss vss nmos_lvt nfin=2 $ drives eight one-fin gates
Xsync_first_master vss clkd clkb rst sync_first_held vdd vss div_latchset
Xsync_first_slave sync_first_held clkb clkd rst sync_first vdd vss div_latchset
Xsync_master sync_first clkd clkb rst sync_held vdd vss div_latchset
Xsync_slave sync_held clkb clkd rst sync vdd vss div_latchset

* reset buffers
Nrstb_p rstb sync vdd vdd pmos_lvt nfin=2 $ rstb opens the ratio latches in reset
Nrstb_n rstb sync vss vss nmos_lvt nfin=2 $ rstb opens the ratio latches in reset
Nrsti_p rsti rstb vdd vdd pmos_lvt nfin=4 $ rsti drives the reset devices of all seven flops
Nrsti_n rsti rstb vss vss nmos_lvt nfin=4 $ rsti drives the reset devices of all seven flops

* 2/3 prescaler at the full clk rate: q1 <= nor(q1, q2), q2 <= q1 and swallow
Xpre1 q1b q2b clk rsti rstb q1b vdd vss div_tspc
Xpre2 q1 swallow clk rsti rstb q2b vdd vss div_tspc
Nq1_p q1 q1b vdd vdd pmos_lvt nfin=2 $ q1 for the second prescaler flop
Nq1_n q1 q1b vss vss nmos_lvt nfin=2 $ q1 for the second prescaler flop
Nout_p prescaled q1b vdd vdd pmos_lvt nfin=4 $ prescaled clock drives the clk pins of five flops
Nout_n prescaled q1b vss vss nmos_lvt nfin=3 $ prescaled clock drives the clk pins of five flops

* counter on the prescaled clock: c <= terminal ? 0 : c + 1, reset to 0, so the first output cycle is one
* prescaled cycle short and makes up the synchroniser's two clk cycles
Xcount0 count0b terminalb prescaled rsti rstb count0b vdd vss div_tspc
Xcount1 next1 terminalb prescaled rsti rstb count1b vdd vss div_tspc
Xcount2 next2 terminalb prescaled rsti rstb count2b vdd vss div_tspc
Xcount0_inv count0b count0 vdd vss div_inv
Xcount1_inv count1b count1 vdd vss div_inv
Xcount2_inv count2b count2 vdd vss div_inv
Xcarry count0 count1 carry vdd vss div_and
Xnext1 count1 count0 next1 vdd vss div_xor
Xnext2 count2 carry next2 vdd vss div_xor

* terminal <= (c + 2 == P), P = ratio >> 1 from the ratio latches
Xmatch0 count0 p0 match0 vdd vss div_xnor
Xmatch1 count1 p1 match1 vdd vss div_xor
Xsum2 count2 count1 sum2 vdd vss div_xor
Xmatch2 sum2 p2 match2 vdd vss div_xnor
Xmatch01 match1 match0 match01 vdd vss div_and
Xterminal match01 match2 prescaled rsti rstb terminalb vdd vss div_tspc
Xterminal_inv terminalb terminal vdd vss div_inv
Xswallow odd terminal swallow vdd vss div_and

* output flop: fb is high for the prescaled cycle that follows the terminal one
Xoutput terminal prescaled rsti rstb fbb fb vdd vss div_output

* ratio latches, open while fb or rst is high, so a new ratio starts with a whole cycle
Xopen fbb rstb open vdd vss div_nand
Xlatch0 r0 open odd vdd vss div_latch
Xlatch1 r1 open p0 vdd vss div_latch
Xlatch2 r2 open p1 vdd vss div_latch
Xlatch3 r3 open p2 vdd vss div_latch

* wire load
Cw_clkb clkb vss {cwire}
Cw_clkd clkd vss {cwire}
Cw_sync_first_held sync_first_held vss {cwire}
Cw_sync_first sync_first vss {cwire}
Cw_sync_held sync_held vss {cwire}
Cw_sync sync vss {cwire}
Cw_rstb rstb vss {cwire}
Cw_rsti rsti vss {cwire}
Cw_q1b q1b vss {cwire}
Cw_q2b q2b vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_swallow swallow vss {cwire}
Cw_prescaled prescaled vss {cwire}
Cw_count0b count0b vss {cwire}
Cw_count1b count1b vss {cwire}
Cw_count2b count2b vss {cwire}
Cw_count0 count0 vss {cwire}
Cw_count1 count1 vss {cwire}
Cw_count2 count2 vss {cwire}
Cw_carry carry vss {cwire}
Cw_next1 next1 vss {cwire}
Cw_next2 next2 vss {cwire}
Cw_p0 p0 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_odd odd vss {cwire}
Cw_match0 match0 vss {cwire}
Cw_match1 match1 vss {cwire}
Cw_sum2 sum2 vss {cwire}
Cw_match2 match2 vss {cwire}
Cw_match01 match01 vss {cwire}
Cw_terminalb terminalb vss {cwire}
Cw_terminal terminal vss {cwire}
Cw_fbb fbb vss {cwire}
Cw_open open vss {cwire}

.ends div
