# one corner a session, so that no generated clock's latency mixes the corners
foreach name {LAPEL_RESULTS LAPEL_SDC LAPEL_LIBERTY LAPEL_CORNER LAPEL_REPORTS} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "timing.tcl: $name is not set"
    exit 1
  }
}
set results $::env(LAPEL_RESULTS)
set reports $::env(LAPEL_REPORTS)
set corner $::env(LAPEL_CORNER)

read_db $results/6_final.odb
read_liberty $::env(LAPEL_LIBERTY)
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(LAPEL_SDC)

# the constraints set port loads, which are timed right only once the parasitics are read again
read_spef $results/6_final.spef

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} \
  > $reports/setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} \
  > $reports/hold_$corner.rpt
report_checks -path_delay max -group_path_count 1000 -format end -slack_max 0 > $reports/setup_violators_$corner.rpt
report_checks -path_delay min -group_path_count 1000 -format end -slack_max 0 > $reports/hold_violators_$corner.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/electrical_$corner.rpt
check_setup -verbose > $reports/check_setup_$corner.rpt

puts "corner = $corner"
puts [format "setup_slack_ns = %.4f" [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts [format "hold_slack_ns = %.4f" [sta::time_sta_ui [sta::worst_slack_cmd min]]]
