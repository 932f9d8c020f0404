# ----------------------------------------------------------------------------
# sar_ctrl.sdc: timing constraints of the conversion controller
# ----------------------------------------------------------------------------
set clk_period 625.0

# ---------------------------------------------------------------- comparator clock gate
# What drives a net past any buffers that the flow adds: a cell's output pin,
# or else the input port
proc source_past_buffers {net} {
  while {1} {
    set pin [get_pins -quiet -of_objects $net -filter "direction == output"]
    if {[llength $pin] != 1} {
      return [get_ports -quiet -of_objects $net]
    }
    set cell [get_cells -of_objects $pin]
    if {![get_property [get_lib_cells -of_objects $cell] is_buffer]} {
      return $pin
    }
    set net [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == input"]]
  }
}

# Synthesis maps ~clk & enable onto a nor2 or a nor2b with clk on a true
# input. The checks below assume that polarity, so any other mapping stops
# here. Returns the gate, its clock input and its enable input.
proc comp_clk_gate {} {
  set output [source_past_buffers [get_nets comp_clk]]
  if {[llength $output] != 1 || [get_property $output direction] ne "output"} {
    error "comp_clk has no single driving cell"
  }
  set cell [get_cells -of_objects $output]
  set master [get_name [get_lib_cells -of_objects $cell]]
  set clock {}
  set enable {}
  foreach pin [get_pins -of_objects $cell -filter "direction == input"] {
    if {[source_past_buffers [get_nets -of_objects $pin]] eq [get_ports clk]} {
      lappend clock [get_name $pin]
    } else {
      lappend enable [get_name $pin]
    }
  }
  if {[llength $clock] != 1 || [llength $enable] != 1} {
    error "comp_clk gate [get_full_name $cell] has [llength $clock] inputs from clk"
  }
  if {!([string match sg13g2_nor2_* $master] || ([string match sg13g2_nor2b_* $master] && $clock eq "A"))} {
    error "comp_clk gate is $master with clk on $clock"
  }
  return [list [get_full_name $cell] $clock $enable]
}
lassign [comp_clk_gate] gate gate_clock gate_enable

# ---------------------------------------------------------------- clocks
create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]

# The duty cycle may lie anywhere from 40 to 60 %, so the falling edge
# arrives up to a tenth of the period early or late.
set_clock_latency -source -fall -early [expr {-0.1 * $clk_period}] [get_clocks clk]
set_clock_latency -source -fall -late  [expr { 0.1 * $clk_period}] [get_clocks clk]

# A combinational clock on the gate's output keeps the timer from tracing its
# latency through the enable register. The clock on the port, with the gate's
# as master, is the edge that the comparator sees.
create_generated_clock -name comp_clk_gate -source [get_ports clk] -divide_by 1 -invert \
  -combinational [get_pins $gate/Y]
create_generated_clock -name comp_clk -source [get_pins $gate/Y] -master_clock comp_clk_gate \
  -divide_by 1 -combinational [get_ports comp_clk]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# The enable must be steady while clk is low at the gate: set up before clk
# falls and held until clk has risen. A data check compares against the
# preceding edge, so the setup check is moved one cycle on and the hold check
# back onto the launching edge.
set_data_check -fall_from [get_pins $gate/$gate_clock] -to [get_pins $gate/$gate_enable] -setup 0.0
set_data_check -rise_from [get_pins $gate/$gate_clock] -to [get_pins $gate/$gate_enable] -hold  0.0
set_multicycle_path  1 -setup -through [get_pins $gate/$gate_enable]
set_multicycle_path -1 -hold  -through [get_pins $gate/$gate_enable]

# ---------------------------------------------------------------- derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ---------------------------------------------------------------- electrical
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# ---------------------------------------------------------------- comparator side
# A decision reaches outp through the SR latch within the comparator's
# resolve time of its clock edge. Plates and the sampler switch must have
# settled within the driver's settling time before the next edge.
set comparator_resolve 150.0
set driver_settle      150.0
set plates [get_ports {sample dp[*] dn[*]}]

set_input_delay  -clock comp_clk -max $comparator_resolve [get_ports outp]
set_input_delay  -clock comp_clk -min 0.0                 [get_ports outp]
set_output_delay -clock comp_clk -max $driver_settle      $plates
set_output_delay -clock comp_clk -min 0.0                 $plates

# ---------------------------------------------------------------- result side
set port_budget [expr {0.2 * $clk_period}]
set_output_delay -clock clk -max $port_budget [get_ports {data[*] done}]
set_output_delay -clock clk -min 0.0          [get_ports {data[*] done}]

# ---------------------------------------------------------------- reset
# rst_n is asynchronous to clk and clears only the synchroniser, which
# re-times its release. Its paths keep a bound on their delay in place of a
# recovery check, and have no removal check.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
