# ==============================================================================
# timing.tcl  Routed timing of niscal_search at one corner
# ==============================================================================

# ------------------------------------------------------------------------------
# Design and parasitics
# ------------------------------------------------------------------------------

set corner $::env(FLOW_CORNER)

read_liberty $::env(FLOW_LIBERTY)
read_db      $::env(FLOW_ODB)
read_spef    $::env(FLOW_SPEF)

# ------------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------------

read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# The SDC holds the same derates for the flow's repairs. They are set again
# here so that the figures keep them whatever the SDC says.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

set_operating_conditions -analysis_type on_chip_variation
sta::set_recovery_removal_checks_enabled 1

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3

puts [format "flow_slack %s setup %.4f" $corner [worst_slack -max]]
puts [format "flow_slack %s hold %.4f"  $corner [worst_slack -min]]
