# The routed design timed with its extracted parasitics, one table for each check and corner.
# Run by flow/run.py: RESULTS (the flow's results folder), SDC, REPORT, PLATFORM_DIR.
read_db $::env(RESULTS)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set report $::env(REPORT)
file delete $report
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    set out [open $report a]
    puts $out "== $check $corner =="
    close $out
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
  }
}
set out [open $report a]
puts $out "== end =="
close $out
