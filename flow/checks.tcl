read_db $::env(FLOW_RESULTS)/6_final.odb

# DRC
drt::check_drc -output_file $::env(FLOW_DRC_REPORT)

# ANTENNAS
check_antennas

# UNROUTED NETS
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] > 1 && [$net getWire] eq "NULL"} {
    incr unrouted
  }
}
puts "unrouted nets $unrouted"
