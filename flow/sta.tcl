# One Liberty corner alone, so that no figure mixes the slow and fast delays.
read_db $::env(FINAL_ODB)
foreach library $::env(CORNER_LIBS) {
  read_liberty $library
}
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FINAL_SPEF)
set_cmd_units -time ns

report_parasitic_annotation
puts "corner $::env(CORNER_NAME)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
