read_db $::env(FINAL_ODB)
set block [ord::get_db_block]

# ROUTING DRC
drt::check_drc -output_file $::env(DRC_REPORT)
set markers [$block findMarkerCategory DRC]
if {$markers == "NULL"} {
  error "the DRC check left no marker category"
}
puts "drc_violations [$markers getMarkerCount]"

# ANTENNA
puts "antenna_violations [check_antennas -report_file $::env(ANTENNA_REPORT)]"
