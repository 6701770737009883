# ----------------------------------------------------------------
# report.tcl  slack and violations of the routed sequencer
# ----------------------------------------------------------------

set design  $::env(DUIRA_DESIGN)
set work    [file dirname $design]
set results $work/results/sky130hd/duira_sequencer/base
set reports $work/reports/sky130hd/duira_sequencer/base
set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set period  1000.0

proc count_lines {path pattern} {
  set count 0
  set file [open $path]
  while {[gets $file line] >= 0} {
    if {[string match $pattern $line]} {
      incr count
    }
  }
  close $file
  return $count
}

# Every pin that a check covers gets one row, so a check with no rows has
# no limit to judge and must stop the report.
proc count_violators {check corner path} {
  set most 100000
  report_check_types -$check -corner $corner -max_count $most > $path
  set rows [expr {[count_lines $path "*(MET)"] + [count_lines $path "*(VIOLATED)"]}]
  if {$rows == 0} {
    error "the $check check covers no pin at the $corner corner"
  }
  if {$rows >= $most} {
    error "the $check check at the $corner corner filled its report"
  }
  return [count_lines $path "*(VIOLATED)"]
}

# design
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $library/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $library/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_sdc $design/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# slack
# Recovery and removal of the synchronised reset count as setup and hold.
set sta_recovery_removal_checks_enabled 1
set worst $period
foreach corner {slow fast} {
  foreach {check min_max} {setup -max hold -min} {
    set slack [sta::worst_slack $min_max -corner $corner]
    if {![string is double -strict $slack] || abs($slack) >= $period} {
      error "no $check path at the $corner corner (worst slack $slack)"
    }
    puts [format "%s_slack_%s_ns = %.4f" $check $corner $slack]
    set worst [expr {min($worst, $slack)}]
  }
}

# routing and antennas
set route_drc [count_lines $reports/5_route_drc.rpt "*violation type*"]
set final_drc_file $work/final_drc.rpt
drt::check_drc -output_file $final_drc_file
set final_drc [count_lines $final_drc_file "*violation type*"]
set antennas [check_antennas]
puts "route_drc = $route_drc"
puts "final_drc = $final_drc"
puts "antenna_nets = $antennas"

# electrical rules
set electrical 0
foreach check {max_slew max_capacitance max_fanout} {
  foreach corner {slow fast} {
    set count [count_violators $check $corner $work/${check}_${corner}.rpt]
    puts "${check}_${corner} = $count"
    incr electrical $count
  }
}

puts [format "slack_ns = %.4f" $worst]
puts "violations = [expr {$route_drc + $final_drc + $antennas + $electrical}]"
