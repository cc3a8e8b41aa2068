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

# Clocks of one domain are timed as synchronous. Between domains every path must sit under a
# bound of the SDC, and no hold check may remain.
set domains [list {ref} {fb} {clk2g word word_out}]
foreach clock [all_clocks] {
  set name [get_name $clock]
  if {![llength [lsearch -all -exact [concat {*}$domains] $name]]} {
    error "clock $name belongs to no domain"
  }
}

set crossing_endpoints {}
set crossing_slack inf
set synchronous {}
foreach source $domains {
  foreach target $domains {
    if {$source eq $target} continue
    foreach side {max min} {
      set ends [find_timing_paths -from [get_clocks $source] -to [get_clocks $target] \
        -path_delay $side -group_path_count 100000 -endpoint_path_count 100 -unique_paths_to_endpoint]
      foreach end $ends {
        set pin [get_full_name [[$end path] pin]]
        if {$side eq "max" && [$end is_path_delay]} {
          dict set crossing_endpoints $pin 1
          set crossing_slack [expr {min($crossing_slack, [$end slack])}]
        } elseif {![dict exists $synchronous $pin]} {
          dict set synchronous $pin 1
          puts "crossing timed as synchronous ($side): $pin"
        }
      }
    }
  }
}

# loads on the net of a driver pin or input port
proc driver_loads {name} {
  set pin [get_pins -quiet $name]
  if {[llength $pin]} {
    set net [get_nets -quiet -of_objects $pin]
  } else {
    set net [get_nets -quiet $name]
  }
  if {![llength $net] || $net eq "NULL"} { return 0 }
  set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
  set outputs [get_ports -quiet -of_objects $net -filter "direction == output"]
  return [expr {[llength $loads] + [llength $outputs]}]
}

# The flow bench reads both reports between these marks, with the loads of every driver left
# unannotated and the clock sources. A driver without loads has no wire to annotate (unused inputs,
# adder outputs, tree dummies), and the forwarded clock port is timed as a clock, never as data.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts "begin report_parasitic_annotation"
puts -nonewline $annotation
puts "end report_parasitic_annotation"

puts "begin driver_loads"
foreach line [split $annotation "\n"] {
  if {[regexp {^ (\S+)$} $line -> name]} {
    puts "$name [driver_loads $name]"
  }
}
puts "end driver_loads"

puts "begin check_setup"
check_setup -verbose -unconstrained_endpoints
puts "end check_setup"

puts "begin clock_sources"
foreach clock [all_clocks] {
  foreach source [get_property $clock sources] {
    puts [get_full_name $source]
  }
}
puts "end clock_sources"

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 1
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 1
report_checks -path_group [list {path delay}] -path_delay max -group_path_count 3 -format full_clock_expanded -digits 1

puts "corner = $corner"
puts "unclocked_registers = $unclocked"
puts "crossing_endpoints = [dict size $crossing_endpoints]"
puts "crossing_slack_ps = [format %.2f [sta::time_sta_ui $crossing_slack]]"
puts "synchronous_crossings = [dict size $synchronous]"
puts "clocks = [llength [all_clocks]]"
puts "setup_slack_ps = [format %.2f [worst_slack -max]]"
puts "hold_slack_ps = [format %.2f [worst_slack -min]]"
