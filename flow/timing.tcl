# One corner of the routed logic: its Liberty alone, parasitics extracted afresh, and the committed SDC read on
# the built tree. Each section is the worst endpoint of every path group.
foreach path $::env(TIMING_LIBERTY) {
    read_liberty $path
}
read_db $::env(TIMING_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RCX_RULES)
write_spef $::env(TIMING_SPEF)

set ::clock_tree_built 1
source $::env(TIMING_SDC)
# the SDC's loads are timed wrongly until the parasitics are read again
read_spef $::env(TIMING_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "section setup"
report_checks -path_delay max -format end -group_path_count 1 -digits 2
puts "end setup"
puts "section hold"
report_checks -path_delay min -format end -group_path_count 1 -digits 2
puts "end hold"
