# ------------------------------------------------------------------------------
# final_timing.tcl  Routed trim_ctrl: DRC count and derated slack
# ------------------------------------------------------------------------------
# Each corner is timed in an openroad process of its own, so that only that
# corner's Liberty is ever loaded.

set corners {slow fast}

proc fail {message} {
  puts stderr "final_timing: error: $message"
  exit 1
}

proc need {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
  return $::env($name)
}

proc need_file {path} {
  if {![file isfile $path]} {
    fail "$path is missing"
  }
  return $path
}

# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------
# The final SPEF comes from the platform's single OpenRCX model, so both
# corners use the same nominal parasitics.
if {[info exists ::env(TIMING_CORNER)]} {
  set corner  $::env(TIMING_CORNER)
  set results [need FLOW_RESULTS]
  set reports [need FLOW_REPORTS]
  set key     "[string toupper $corner]_LIB_FILES"

  read_db [need_file [file join $results 6_final.odb]]
  foreach library [need $key] {
    read_liberty [need_file $library]
  }
  read_sdc [need_file [need FLOW_SDC]]
  set_propagated_clock [all_clocks]
  read_spef [need_file [file join $results 6_final.spef]]

  set_timing_derate -early 0.95
  set_timing_derate -late  1.05

  set setup_report [file join $reports final_timing_$corner.rpt]
  set check_report [file join $reports final_check_setup_$corner.rpt]
  check_setup -verbose > $check_report
  report_checks -path_delay max -group_path_count 5 -digits 3 > $setup_report
  report_checks -path_delay min -group_path_count 5 -digits 3 >> $setup_report

  set stream [open $check_report r]
  set problems [string trim [read $stream]]
  close $stream
  if {$problems ne ""} {
    fail "check_setup at $corner reports problems, see $check_report"
  }

  puts [format "corner_setup_slack_ns = %.4f" [sta::worst_slack -max]]
  puts [format "corner_hold_slack_ns = %.4f" [sta::worst_slack -min]]
  exit 0
}

# ------------------------------------------------------------------------------
# Detailed-route violations
# ------------------------------------------------------------------------------
# The router's last DRC report lists one "violation type" a violation, and
# its log closes each iteration with a count. Both must exist and agree.
set drc_report [need_file [file join [need FLOW_REPORTS] 5_route_drc.rpt]]
set route_log  [need_file [file join [need FLOW_LOGS] 5_2_route.log]]

set stream [open $drc_report r]
set listed [regexp -all -line {^\s*violation type:} [read $stream]]
close $stream

set stream [open $route_log r]
set counts [regexp -all -inline -line {Number of violations = (\d+)\.} [read $stream]]
close $stream
if {[llength $counts] == 0} {
  fail "$route_log has no violation count"
}
set route_violations [lindex $counts end]
if {$route_violations != $listed} {
  fail "$route_log ends with $route_violations violations, $drc_report lists $listed"
}

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
set setup_slack ""
set hold_slack  ""
foreach corner $corners {
  set log [file join [need FLOW_LOGS] final_timing_$corner.log]
  set ::env(TIMING_CORNER) $corner
  if {[catch {exec [info nameofexecutable] -exit -no_init -threads 1 [info script] >& $log}]} {
    fail "timing at $corner failed, see $log"
  }
  set stream [open $log r]
  set text [read $stream]
  close $stream
  foreach name {setup hold} {
    if {![regexp -line "^corner_${name}_slack_ns = (\\S+)$" $text -> value]
        || ![string is double -strict $value]} {
      fail "no $name slack in $log"
    }
    set slack [set ${name}_slack]
    if {$slack eq "" || $value < $slack} {
      set ${name}_slack $value
    }
  }
}
unset ::env(TIMING_CORNER)

puts "route_violations = $route_violations"
puts "setup_slack_ns = $setup_slack"
puts "hold_slack_ns = $hold_slack"
