# rx_logic on asap7: times in ps, loads in fF
current_design rx_logic
source /opt/signoff/sdc.tcl

# clocks
set ref_period 8000
set clk2g_period 500
set word_period [expr {4 * $clk2g_period}]
create_clock -name ref -period $ref_period [get_ports ref_clk_i]
create_clock -name clk2g -period $clk2g_period [get_ports clk2g_i]

# fb is the ring over 32, 125 MHz when locked. The band search runs the ring on every band, and the
# top band reaches 6.0 GHz at tt and more at the fast corner, so fb is declared as 8 GHz over 32.
set fb_period 4000
create_clock -name fb -period $fb_period [get_ports fb_i]

# The word clock is clk2g/4 from a divider flop of u_deser. The generated clock sits on the gate
# after that flop, because the tree builder crashes on one placed on a divider's own output.
# Synthesis merges the divider with the phase count and names the gate freely, so the gate is
# found from word_clk_o back through the port and tree buffers.
proc word_clock_root {} {
  set net [get_nets word_clk_o]
  for {set depth 0} {$depth < 64} {incr depth} {
    set driver [get_pins -of_objects $net -filter "direction == output"]
    if {[llength $driver] != 1} { error "word_clk_o: no single driver" }
    set cell [get_cells -of_objects $driver]
    if {![string match BUF* [get_property $cell ref_name]]} { return $driver }
    set net [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == input"]]
  }
  error "word_clk_o: no gate found behind the buffers"
}
set word_root [word_clock_root]
create_generated_clock -name word -source [get_ports clk2g_i] -divide_by 4 $word_root

# word_clk_o forwards the word clock with word_o. With no port buffer it shares the gate's net, and
# the tree builder stops on two clocks there (CTS-0114), so it is created once the tree is built.
set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]
set word_clocks [list word]
if {$tree_built} {
  create_generated_clock -name word_out -source $word_root -divide_by 1 [get_ports word_clk_o]
  lappend word_clocks word_out
  set_propagated_clock [all_clocks]
}

# ref, fb and the clk2g family are unrelated. Every path between them is bounded as a plain data
# path, without clock latency and without a hold check. A Gray count gets one source period, so a
# sample never mixes codes more than one step apart. The ones count and the error snapshot get the
# same, which keeps them well ahead of the handshake that reads them. A synchroniser's first stage
# gets one destination period.

# An empty match stops the SDC, since it would leave a crossing without a bound.
proc crossing_cells {pattern} {
  set cells [get_cells $pattern]
  if {![llength $cells]} { error "crossing: no register matches $pattern" }
  return $cells
}

proc crossing_data_pins {pattern} {
  return [get_pins -of_objects [crossing_cells $pattern] -filter "direction == input && name == D"]
}

proc bound_crossing {delay from to} {
  set_max_delay -ignore_clock_latency $delay -from $from -to $to
  set_false_path -hold -from $from -to $to
}

# Gray counts
bound_crossing $fb_period [get_clocks fb] [crossing_data_pins {u_fb_count.sync1_q*}]
bound_crossing $word_period [get_clocks word] [crossing_data_pins {u_word_count.sync1_q*}]

# ones count and error snapshot, word to ref
bound_crossing $word_period [crossing_cells {u_ones_count.ones_o*}] [get_clocks ref]
bound_crossing $word_period [get_clocks word] [crossing_data_pins {u_errors_snapshot.dst_data_o*}]

# first stages into ref
bound_crossing $ref_period [get_clocks word] [crossing_data_pins {u_ones_count.u_done_sync.stage_q[0]*}]
bound_crossing $ref_period [get_clocks word] [crossing_data_pins {u_errors_snapshot.acknowledge_sync_q[0]*}]
bound_crossing $ref_period [get_clocks word] [crossing_data_pins {u_in_sync_sync.stage_q[0]*}]

# first stages into the word clock
bound_crossing $word_period [get_clocks ref] [crossing_data_pins {u_ones_count.u_start_sync.stage_q[0]*}]
bound_crossing $word_period [get_clocks ref] [crossing_data_pins {u_clear_sync.stage_q[0]*}]
bound_crossing $word_period [get_clocks ref] [crossing_data_pins {u_errors_snapshot.request_sync_q[0]*}]

# word_o is the only path from clk2g into the word clock. It is loaded on the clk2g edge that
# lowers the word clock and holds for four clk2g cycles, so it has 1 ns to the next word clock
# rise and changes again 1 ns after it.
set_multicycle_path -setup -start 2 -from [get_clocks clk2g] -to [get_clocks $word_clocks]
set_multicycle_path -hold -start 3 -from [get_clocks clk2g] -to [get_clocks $word_clocks]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 [all_outputs]

# demux outputs: they change together 250 ps after each clk2g rise and settle within 100 ps at
# every corner (valid at least 400 ps of 500)
set_input_delay -clock clk2g -max 350 [get_ports {d_i[*]}]
# the earliest change, 248.4 to 248.5 ps at tt, slow and fast, less 10 ps (benches/divider.py)
set_input_delay -clock clk2g -min 238 [get_ports {d_i[*]}]

# register port and lane controls on ref, half the period outside
set ref_inputs [get_ports {psel_i penable_i pwrite_i paddr_i[*] pwdata_i[*]}]
set ref_outputs [get_ports {band_o[*] trim_o[*] cal_o hold_mid_o div_rst_o boost_o[*]
  prdata_o[*] pready_o locked_o cal_fail_o[*]}]
set outside [at_mean_arrival ref]
set_input_delay {*}$outside -max 4000 $ref_inputs
set_input_delay {*}$outside -min 0 $ref_inputs
set_output_delay {*}$outside -max 4000 $ref_outputs
set_output_delay {*}$outside -min 0 $ref_outputs

# The pump controls change on the falling ref edge and must settle before the PFD's next pulse
# at the rising edge. Half of that half period is left to the pump's switches.
set pump_outputs [get_ports {sel_bb_o icp_o[*]}]
set_output_delay {*}$outside -max 2000 $pump_outputs
set_output_delay {*}$outside -min 0 $pump_outputs

# word_o at the pins: valid from 250 ps before to 250 ps after the word_clk_o rise
if {$tree_built} {
  set_output_delay -clock word_out -max 250 [get_ports {word_o[*]}]
  set_output_delay -clock word_out -min -250 [get_ports {word_o[*]}]
}

# Signal detect and the vctrl window are asynchronous levels into the first stages of rx_sync on
# ref. The reset passes through rx_reset_sync and is released on each domain's own clock.
# An input delay of zero on ref gives their paths a clocked start, without which OpenSTA leaves
# the first stages unconstrained under the bound.
set async_inputs [get_ports {sig_i vlow_i vhigh_i}]
set_input_delay -clock ref 0 $async_inputs
bound_crossing $ref_period $async_inputs [get_clocks ref]
set_false_path -from [get_ports rst_ni]
