current_design diaring_test

# ckt is half the highest VCO frequency of the corner plus 10 %
# The fast figure is that of ff silicon at 1.62 V, above the 1.31 GHz at 1.98 V, because the VCO
# runs faster at low supply while the fast Liberty is timed at 1.95 V.
set vco_max_ghz [dict create ss 1.03 ff 1.6]
if {![info exists ::timing_corner]} {
  set ::timing_corner ss
}
set ckt_period [expr {1.0 / (0.5 * [dict get $vco_max_ghz $::timing_corner] * 1.1)}]

create_clock -name ckt -period $ckt_period [get_ports ckt]
create_clock -name refclk -period 40.0 [get_ports refclk]
create_generated_clock -name slow_clock -source [get_ports ckt] -divide_by 4 \
  [get_pins -of_objects [get_nets slow_clock] -filter "direction == output"]

set_clock_groups -asynchronous -group {ckt slow_clock} -group refclk

# test_en only clears synchronisers, so its release is cut here. The synchronised resets that
# release the divider and the counter stay timed as recovery and removal, in the ckt domain at
# the full ckt rate and in the divided domain.
set_false_path -from [get_ports test_en]

set_input_transition 0.1 [all_inputs]
set_load 0.02 [all_outputs]
