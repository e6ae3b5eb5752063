foreach name {LIBERTY NETLIST SPEF SDC} {
  if { ![info exists ::env($name)] || ![file readable $::env($name)] } {
    puts stderr "slack: $name is not set or not readable"
    exit 1
  }
}

if { [catch {
  read_liberty $::env(LIBERTY)
  read_verilog $::env(NETLIST)
  link_design unazca_ctrl
  read_sdc $::env(SDC)
  set_propagated_clock [all_clocks]
  read_spef $::env(SPEF)

  # the figure keeps its own derate whatever the constraints carry
  set_timing_derate -early 0.95
  set_timing_derate -late 1.05

  report_parasitic_annotation -report_unannotated
  report_checks -path_delay max -group_path_count 3 -digits 4
  report_checks -path_delay min -group_path_count 3 -digits 4
  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4
} message] } {
  puts stderr "slack: $message"
  exit 1
}
