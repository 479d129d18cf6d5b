# Slack at each corner and the slow corner's critical paths, in ps
set_cmd_units -time ps
set report_file $::env(REPORTS_DIR)/6_corners.rpt
set stream [open $report_file w]
puts $stream "Made by: [env_var_or_empty NAPLAIT_RUN]"
puts $stream [format "Period: %.1f ps" [get_property [get_clocks clk] period]]
puts $stream ""

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -path_delay $delay -scenes $corner] 0]
    set endpoint [get_full_name [get_property $path endpoint]]
    puts $stream [format "%-4s %-5s worst slack %7.1f ps at %s" $corner $check [get_property $path slack] $endpoint]
  }
}

# critical paths
puts $stream "\nWorst setup path at the slow corner"
close $stream
report_checks -path_delay max -scenes slow -format full -digits 1 >> $report_file

set stream [open $report_file a]
puts $stream "Worst setup path between flip-flops at the slow corner"
close $stream
report_checks -path_delay max -scenes slow -from [all_registers] -to [all_registers] \
  -format full -digits 1 >> $report_file
