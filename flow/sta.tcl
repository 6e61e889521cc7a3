# Routed controller at one corner

foreach name {STA_LIBERTY STA_NETLIST STA_SPEF STA_SDC STA_CORNER STA_REPORT} {
  if {![info exists ::env($name)]} {
    puts stderr "sta.tcl: $name is not set"
    exit 1
  }
}

# Load the design with its parasitics
read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design ifc_ctrl
read_spef $::env(STA_SPEF)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# Report the constraints and the worst paths
puts "== $::env(STA_CORNER): check_setup"
check_setup -verbose
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 3

# Write the figures for the bench
set setup [worst_slack -max]
set hold [worst_slack -min]
set report [open $::env(STA_REPORT) w]
puts $report "corner $::env(STA_CORNER)"
puts $report "setup_slack_ns $setup"
puts $report "hold_slack_ns $hold"
close $report
puts "== $::env(STA_CORNER): setup $setup ns, hold $hold ns"
