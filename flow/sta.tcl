# one Liberty corner a session
set corner  $::env(BIST_CORNER)
set results $::env(BIST_RESULTS)

read_liberty $::env(BIST_LIB)
read_verilog $results/6_final.v
link_design bist

read_sdc $::env(BIST_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_parasitic_annotation -report_unannotated
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3

set setup [worst_slack -max]
set hold  [worst_slack -min]
foreach value [list $setup $hold] {
  if {![string is double -strict $value] || abs($value) > 1e3} {
    puts stderr "no constrained path at the $corner corner"
    exit 1
  }
}
puts [format "setup_slack_%s_ns = %.4f" $corner $setup]
puts [format "hold_slack_%s_ns = %.4f" $corner $hold]
