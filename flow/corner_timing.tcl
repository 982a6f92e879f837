# Routed controller at one kit corner

set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)

read_liberty $::env(FLOW_LIB)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Read the SPEF after the SDC, because a load set later is timed without
# it until the SPEF is read again.
read_spef $results/6_final.spef
report_parasitic_annotation -report_unannotated

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# check_setup checks nothing when -verbose is its only flag, so every
# check is named.
set clean [check_setup -verbose -unconstrained_endpoints -no_clock \
  -no_input_delay -no_output_delay -multiple_clock -loops -generated_clocks]
if {!$clean} {
  puts stderr "check_setup failed at $corner"
  exit 1
}
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold] {
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    puts stderr "no timed path at $corner (worst slack $slack)"
    exit 1
  }
}

set out [open $::env(FLOW_FIGURES) w]
puts $out "$corner setup [format %.4f $setup] hold [format %.4f $hold]"
close $out
