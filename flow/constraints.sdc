current_design coctile_logic
source /opt/signoff/sdc.tcl

# reference, 250 MHz
create_clock -name ref_clock -period 4000 [get_ports ref_clock]

# The divided clock at its fastest: band search counts band 0 at DAC code 63 (0.46 V) at N = 6, and the ring bench's
# highest frequency there is 5.542 GHz at ff -40 C (f_max_ghz, README.md and doc/design/ring.md), so 923.7 MHz or
# 1082.6 ps, held here at 1080 ps.
create_clock -name divided_clock -period 1080 [get_ports divided_clock]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# drivers and loads of the tile
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 [all_outputs]

# APB, comparator and reset against the reference, 40% of its period outside
set inputs [all_inputs -no_clocks]
set outside [at_mean_arrival ref_clock]
set_input_delay {*}$outside -max 1600 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 1600 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# The domains are asynchronous, and the Gray bus is their only data crossing. Its bits are bounded from the
# counter's clock pin to the first sampling stage at half the fastest divided period, so that the bus skew stays
# under one count and the locked feedback edge settles well before the falling reference edge that samples it.
# A clock group would remove the bound, so each crossing gets its own max delay and no hold check.
set_max_delay 540 -ignore_clock_latency -from [get_clocks divided_clock] -to [get_cells {sampler.first*}]
set_false_path -hold -from [get_clocks divided_clock] -to [get_cells {sampler.first*}]

# The counter's reset is released while div_rst holds the divider, so no divided edge meets it; the bound is the
# outside budget of 1600 ps and 1000 ps for the reset tree.
set_max_delay 2600 -ignore_clock_latency -from [get_ports reset_n] -to [get_clocks divided_clock]
set_false_path -hold -from [get_ports reset_n] -to [get_clocks divided_clock]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
