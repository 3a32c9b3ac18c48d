# Sourced by the block's sign-off STA scripts (apscan/flow/blockspec.py) after read_spef:
# every output pin that drives nothing (no net, or a net with no load pin and no port), such
# as the dummy loads CTS adds (clkload*). The SPEF has no net for them, so OpenSTA lists them
# among the unannotated drivers; blockspec.sta sets them apart.
foreach apscan_p [get_pins -of_objects [get_cells *] -filter "direction==output"] {
  set apscan_n [get_nets -quiet -of_objects $apscan_p]
  if {$apscan_n eq "" || ([llength [get_pins -quiet -of_objects $apscan_n -filter "direction==input"]] == 0
                          && [llength [get_ports -quiet -of_objects $apscan_n]] == 0)} {
    puts "APSCAN dangling [get_full_name $apscan_p]"
  }
}
