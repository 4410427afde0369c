# Yamber-Tx logic: the figures of the routed design, one openroad session a corner, with that
# corner's Liberty alone loaded. Reads the flow's routed design (6_final.odb), its extracted
# parasitics (6_final.spef, the platform's RCX rules) and its final SDC (6_final.sdc, the
# constraints as the flow wrote them, derates included), clocks propagated, and appends to
# REPORT_FILE a section that `flowreport figures` (model/flowreport.cpp) reads:
#   slow, fast: "== timing CORNER", then report_worst_slack -max and -min
#   typ:        "== power typ", then report_power, every net at ACTIVITY transitions per
#               clk_logic cycle and fb_mon at its lock frequency
# Environment: RESULTS_DIR, REPORT_FILE, PATHS_DIR (the worst paths, for reading), CORNER,
# LIB, and ACTIVITY for typ.
set results $::env(RESULTS_DIR)
set report  $::env(REPORT_FILE)
set corner  $::env(CORNER)

read_liberty $::env(LIB)
read_db   $results/6_final.odb
read_spef $results/6_final.spef
read_sdc  $results/6_final.sdc
set_propagated_clock [all_clocks]

if {$corner eq "typ"} {
  # fb_mon at lock is 62.5 MHz (the SDC times it at its highest, 69.4 MHz)
  create_clock -name fb_mon -period 16.0 [get_ports fb_mon]
  set_propagated_clock [get_clocks fb_mon]
  set_power_activity -global -activity $::env(ACTIVITY) -clock [get_clocks clk_logic]
  set_power_activity -input_ports [get_ports rst_n] -activity 0
  set f [open $report a]; puts $f "== power typ"; close $f
  report_power -digits 6 >> $report
} else {
  set f [open $report a]; puts $f "== timing $corner"; close $f
  report_worst_slack -max -digits 4 >> $report
  report_worst_slack -min -digits 4 >> $report
  # the worst paths, for reading (not parsed)
  report_checks -path_delay max -format full_clock_expanded -digits 3 > $::env(PATHS_DIR)/worst_setup_$corner.rpt
  report_checks -path_delay min -format full_clock_expanded -digits 3 > $::env(PATHS_DIR)/worst_hold_$corner.rpt
}
