# LOAD
foreach liberty $::env(LIBERTY) {
  read_liberty $liberty
}
read_db $::env(ODB)
read_spef $::env(SPEF)
read_sdc $::env(SDC)

# PORT COVERAGE
# A port left out of the constraints drops out of report_checks without a word,
# so every port must start or end a timed path.
set untimed {}
foreach port [all_inputs] {
  if {[llength [find_timing_paths -from $port -path_delay min_max]] == 0} {
    lappend untimed [get_full_name $port]
  }
}
foreach port [all_outputs] {
  if {[llength [find_timing_paths -to $port -path_delay min_max]] == 0} {
    lappend untimed [get_full_name $port]
  }
}
if {[llength $untimed] > 0} {
  puts stderr "untimed ports at $::env(CORNER): $untimed"
  exit 1
}

# REPORTS
set prefix $::env(REPORTS)/$::env(CORNER)
report_checks -path_delay max -group_path_count 1000 -digits 4 > ${prefix}_setup.rpt
report_checks -path_delay min -group_path_count 1000 -digits 4 > ${prefix}_hold.rpt
