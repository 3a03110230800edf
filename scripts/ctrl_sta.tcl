# One Liberty corner of the sequencer's final layout in its own OpenROAD session, run by scripts/ctrl_flow.sh:
# CTRL_STA_LIB, _ODB, _SDC (the flow's final SDC, derate included), _SPEF, _CORNER and _REPORT name the inputs.
foreach name {LIB ODB SDC SPEF CORNER REPORT} {
  if { ![info exists ::env(CTRL_STA_$name)] || $::env(CTRL_STA_$name) eq "" } {
    error "CTRL_STA_$name is not set"
  }
}
read_liberty $::env(CTRL_STA_LIB)
read_db $::env(CTRL_STA_ODB)
read_sdc $::env(CTRL_STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CTRL_STA_SPEF)

set report $::env(CTRL_STA_REPORT)
set out [open $report w]
puts $out "corner $::env(CTRL_STA_CORNER)"
puts $out "liberty $::env(CTRL_STA_LIB)"
close $out
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay max -format full_clock_expanded -digits 4 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $report
check_setup -verbose >> $report
