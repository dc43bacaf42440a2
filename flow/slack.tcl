# Routed slack at one corner

# Load the routed design with this corner's cells and the flow's parasitics
foreach liberty $::env(FLOW_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)

# Read the design's SDC with the tree built
# The port budgets set loads ahead of the tree's arrival times, so the parasitics are read again
# after it, or the ports' nets keep the timing of the earlier load.
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)

# Write the worst path of each group, setup then hold
set corner $::env(FLOW_CORNER)
set report [open $::env(FLOW_REPORT) w]
puts $report "corner $corner"
foreach {check delay} {setup max hold min} {
  foreach path [find_timing_paths -path_delay $delay -sort_by_slack] {
    set clock [get_property $path endpoint_clock]
    set clock_name [expr {$clock eq "" ? "none" : [get_name $clock]}]
    set endpoint [get_full_name [get_property $path endpoint]]
    puts $report [format "%s %.4f %s %s" $check [get_property $path slack] $clock_name $endpoint]
  }
}
puts $report "end $corner"
close $report

# Keep the full paths for the reader
report_checks -path_delay max -fields {slew cap fanout} -digits 3 > $::env(FLOW_PATHS)
report_checks -path_delay min -fields {slew cap fanout} -digits 3 >> $::env(FLOW_PATHS)
