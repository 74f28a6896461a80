# The synthesised netlist at one Liberty with ideal clocks, before placement. The section holds, for each clock,
# the worst setup endpoint of the paths from its own registers to its own registers' data pins; ports, resets and
# the crossings are left to the routed design's sessions.
foreach path $::env(TIMING_LIBERTY) {
    read_liberty $path
}
read_db $::env(TIMING_ODB)
source $::env(TIMING_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "section register_setup"
foreach clock [all_clocks] {
    set name [get_name $clock]
    # the data pins of all_registers include the asynchronous set and reset, whose recovery is not wanted here
    set resets [dict create]
    foreach pin [all_registers -async_pins -clock $name] {
        dict set resets [get_full_name $pin] 1
    }
    set data {}
    foreach pin [all_registers -data_pins -clock $name] {
        if {![dict exists $resets [get_full_name $pin]]} {
            lappend data $pin
        }
    }
    # an empty list would drop the bound and report paths from the ports, so say so instead
    if {![llength $data]} {
        puts "no register data pins on $name"
        continue
    }
    report_checks -path_delay max -from [all_registers -clock_pins -clock $name] -to $data -format end \
        -group_path_count 1 -digits 2
}
puts "end register_setup"
