# Routed controller at one corner

# Load the routed database at one corner
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)

# Read the constraints with the tree built, so that the clock is propagated
set ::clock_tree_built 1
source $::env(FLOW_SDC)

puts "corner $::env(FLOW_CORNER) with $::env(FLOW_LIBERTY)"

if {$::env(FLOW_REPORT) eq "timing"} {
  # Report the worst paths at this corner
  check_setup -verbose
  report_checks -path_delay max -fields {slew cap fanout} -digits 3
  report_checks -path_delay min -fields {slew cap fanout} -digits 3
  report_worst_slack -max -digits 3
  report_worst_slack -min -digits 3
} else {
  # Annotate the gate-level activity of the logic bench
  read_vcd -scope $::env(FLOW_VCD_SCOPE) $::env(FLOW_VCD)
  report_activity_annotation

  # Report power, cell area and antennas
  report_power -digits 4
  report_cell_usage
  check_antennas -verbose
}
