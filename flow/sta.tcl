foreach name {STA_CORNER STA_LIBERTY STA_RESULTS STA_REPORT COUNTER_SDC} {
  if {![info exists ::env($name)]} {
    puts stderr "sta.tcl: $name is not set"
    exit 1
  }
}
set corner $::env(STA_CORNER)
set results $::env(STA_RESULTS)

read_liberty $::env(STA_LIBERTY)
read_db $results/6_final.odb

# SDC before SPEF, because a load set after the SPEF is timed wrongly until it is read again
set ::clock_tree_built 1
source $::env(COUNTER_SDC)
read_spef $results/6_final.spef

set report $::env(STA_REPORT)
write_sdc -no_timestamp [file rootname $report].sdc

set out [open $report w]
puts $out "corner $corner"
puts $out "liberty [file tail $::env(STA_LIBERTY)]"
close $out

# CHECKS
proc section {report title command} {
  set out [open $report a]
  puts $out "== $title"
  close $out
  uplevel 1 [list {*}$command >> $report]
}
section $report check_setup {check_setup -verbose}
section $report setup {report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3}
section $report hold {report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3}
