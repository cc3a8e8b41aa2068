# Timing of the routed rx_logic at one corner, with the flow's RCX parasitics (RX_LOGIC_* from run.sh)
set corner $::env(RX_LOGIC_CORNER)
foreach lib $::env(RX_LOGIC_LIBS) {
  read_liberty $lib
}
read_db $::env(RX_LOGIC_ODB)
read_spef $::env(RX_LOGIC_SPEF)

set ::clock_tree_built 1
source $::env(RX_LOGIC_SDC)

# The SDC's set_load is timed wrongly until the parasitics are read again.
read_spef $::env(RX_LOGIC_SPEF)

if {abs([sta::unit_scale time] / 1e-12 - 1) > 1e-6} {
  error "time unit is not 1 ps"
}

# every register clocked
set unclocked 0
foreach pin [all_registers -clock_pins] {
  if {![llength [get_property $pin clocks]]} {
    incr unclocked
    puts "unclocked register pin [get_full_name $pin]"
  }
}

report_parasitic_annotation
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 1
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 1

puts "corner = $corner"
puts "unclocked_registers = $unclocked"
puts "clocks = [llength [all_clocks]]"
puts "setup_slack_ps = [format %.2f [worst_slack -max]]"
puts "hold_slack_ps = [format %.2f [worst_slack -min]]"
