# The routed logic in standby at the typical Liberty: the reference runs, the divider is held in reset so its clock
# is still, and no register or input moves.
foreach path $::env(POWER_LIBERTY) {
    read_liberty $path
}
read_db $::env(POWER_ODB)
# the flow's own final constraints; a clock deleted after the committed SDC's port budgets, which refer to it,
# stopped the session
read_sdc $::env(POWER_SDC)
read_spef $::env(POWER_SPEF)
# the divided clock is stopped in standby
delete_clock [get_clocks divided_clock]
set_power_activity -global -activity 0
set_power_activity -input -activity 0

puts "section power"
report_power -digits 9
puts "end power"
