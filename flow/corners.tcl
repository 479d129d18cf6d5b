# Slack at each corner under the SDC's port budgets, and the slow corner's critical paths, in ps
set_cmd_units -time ps
set report_file $::env(REPORTS_DIR)/6_corners.rpt
set stream [open $report_file w]
puts $stream "Made by: [env_var_or_empty NAPLAIT_RUN]"
puts $stream [format "Period: %.1f ps" [get_property [get_clocks clk] period]]

# port budgets as the timer applies them
proc worst_path {args} {
  return [lindex [find_timing_paths {*}$args] 0]
}
proc input_delay {delay} {
  set path [worst_path -path_delay $delay -scenes slow -from [all_inputs -no_clocks]]
  return [sta::time_sta_ui [[[$path path] start_path] arrival]]
}
proc output_delay {delay} {
  # OpenSTA keeps the minimum output delay as a negative margin
  set margin [sta::time_sta_ui [[worst_path -path_delay $delay -scenes slow -to [all_outputs]] margin]]
  return [expr {$delay eq "max" ? $margin : -$margin}]
}
puts $stream [format "Input delay: %.1f ps max, %.1f ps min" [input_delay max] [input_delay min]]
puts $stream [format "Output delay: %.1f ps max, %.1f ps min" [output_delay max] [output_delay min]]
puts $stream ""

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path [worst_path -path_delay $delay -scenes $corner]
    set endpoint [get_full_name [get_property $path endpoint]]
    puts $stream [format "%-4s %-5s worst slack %7.1f ps at %s" $corner $check [get_property $path slack] $endpoint]
  }
}

# by kind of path, and each output on its own
set kinds [list \
  "inputs to flip-flops" [list -from [all_inputs -no_clocks] -to [all_registers]] \
  "flip-flops to flip-flops" [list -from [all_registers] -to [all_registers]]]
set outputs {}
foreach port [all_outputs] {
  lappend outputs [get_full_name $port]
}
foreach port [lsort $outputs] {
  lappend kinds "flip-flops to $port" [list -from [all_registers] -to [get_ports $port]]
}
puts $stream ""
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    foreach {kind selection} $kinds {
      set path [worst_path -path_delay $delay -scenes $corner {*}$selection]
      set endpoint [get_full_name [get_property $path endpoint]]
      puts $stream [format "%-4s %-5s %-24s %7.1f ps at %s" $corner $check $kind [get_property $path slack] $endpoint]
    }
  }
}

# critical paths
puts $stream "\nWorst setup path at the slow corner"
close $stream
report_checks -path_delay max -scenes slow -format full -digits 1 >> $report_file

set stream [open $report_file a]
puts $stream "PRBS7 loop at the slow corner"
close $stream
report_checks -path_delay max -scenes slow -through [get_pins prbs_xor_1/X] -format full -digits 1 >> $report_file

set stream [open $report_file a]
puts $stream "Worst hold path at the slow corner"
close $stream
report_checks -path_delay min -scenes slow -format full -digits 1 >> $report_file
