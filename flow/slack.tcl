# Worst slack of the routed test_ctrl at each of the flow's corners, run by `make run` of the flow
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
set_cmd_units -time ns

# The SDC sets the same derate. It is set again so that the figures keep it whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Each table holds a row for every path group (sclk, and asynchronous for the reset's
# recovery and removal), so the reset counts towards setup and hold.
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    puts "corner $corner $check"
    report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4
  }
}
