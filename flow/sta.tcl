read_db $::env(DIARING_RESULTS)/6_final.odb
read_liberty $::env(DIARING_LIBERTY)

set ::timing_corner $::env(DIARING_PROCESS)
read_sdc $::env(DIARING_ROOT)/flow/diaring_test.sdc
read_spef $::env(DIARING_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "corner [file rootname [file tail $::env(DIARING_LIBERTY)]]"
puts "registers [llength [all_registers]]"
puts "clocked_registers [llength [all_registers -clock [all_clocks]]]"
report_clock_properties

report_checks -path_delay max -group_path_count 3 -format end -digits 4
report_checks -path_delay min -group_path_count 3 -format end -digits 4
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
