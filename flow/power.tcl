# The routed logic at the typical Liberty in one of two modes (POWER_MODE). In standby the reference runs, the
# divider is held in reset so its clock is still, and no register or input moves. In lock at N = 12 both clocks run
# at 250 MHz, with OpenSTA's default activity.
foreach path $::env(POWER_LIBERTY) {
    read_liberty $path
}
read_db $::env(POWER_ODB)
# the flow's own final constraints; a clock deleted after the committed SDC's port budgets, which refer to it,
# stopped the session
read_sdc $::env(POWER_SDC)
read_spef $::env(POWER_SPEF)

switch $::env(POWER_MODE) {
    standby {
        delete_clock [get_clocks divided_clock]
        set_power_activity -global -activity 0
        set_power_activity -input -activity 0
        # OpenSTA charges the registers behind a clock gate full clock power even with the enable still, unless
        # the gate's clock arc is disabled
        set gates [get_cells -hierarchical -filter {ref_name =~ ICG*} *]
        if {[llength $gates]} {
            set_disable_timing -from CLK -to GCLK $gates
        }
        puts "clock_gates [llength $gates]"
    }
    lock {
        # the divided clock at the reference's rate, from 3.0 GHz at N = 12
        create_clock -name divided_clock -period 4000 [get_ports divided_clock]
    }
    default {
        error "unknown POWER_MODE $::env(POWER_MODE)"
    }
}

puts "section power"
report_power -digits 9
puts "end power"
