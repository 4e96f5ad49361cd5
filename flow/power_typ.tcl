# The flow times slow and fast only: power of the routed logic at the typical Liberty, vectorless.
foreach lib $::env(TC_NLDM_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
report_power
puts "power_w $total"
