read_db $::env(ODB)
set block [ord::get_db_block]

# ROUTER DRC
drt::check_drc -output_file $::env(REPORTS)/drc.rpt
set category [$block findMarkerCategory DRC]
if {$category eq "NULL" || $category eq ""} {
  puts stderr "check_drc left no marker category"
  exit 1
}
set markers [$category getMarkerCount]

# ANTENNAS
set antennas [check_antennas -report_file $::env(REPORTS)/antenna.rpt]

# OPEN NETS
set opens 0
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$terminals > 1 && [$net getWire] eq "NULL"} {
    incr opens
  }
}

set report [open $::env(REPORTS)/route.rpt w]
puts $report "drc_markers = $markers"
puts $report "antenna_nets = $antennas"
puts $report "open_nets = $opens"
close $report
