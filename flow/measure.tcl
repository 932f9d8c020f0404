# ----------------------------------------------------------------------------
# measure.tcl: slack or power of the routed controller, one corner
# ----------------------------------------------------------------------------
# Each section of the output opens with a "== name" line, which
# measure/flow_report.py splits on.
foreach name {MEASURE CORNER LIBERTY ODB SPEF SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "measure.tcl: $name is not set"
  }
}

proc section {name} {
  puts "== $name"
}

# ---------------------------------------------------------------- design
section "corner $::env(CORNER)"
read_liberty $::env(LIBERTY)
read_db $::env(ODB)
set ::clock_tree_built 1
read_sdc $::env(SDC)

# Parasitics come from OpenRCX with the platform's rcx_patterns.rules, as the
# flow's final stage extracted them from the routed layout.
read_spef $::env(SPEF)

section parasitics
report_parasitic_annotation -report_unannotated

# Output pins that drive no load, such as the tree's dummy loads
section unloaded
foreach pin [get_pins -hierarchical * -filter "direction == output"] {
  set net [get_nets -quiet -of_objects $pin]
  if {$net eq "" || $net eq "NULL"} {
    puts [get_full_name $pin]
    continue
  }
  set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
  set ports [get_ports -quiet -of_objects $net]
  if {[llength $loads] == 0 && [llength $ports] == 0} {
    puts [get_full_name $pin]
  }
}

# Areas come from the routed database. Fillers and tap cells are counted
# apart from the logic, whose cells and area exclude them.
section design
report_design_area
puts "period [get_property [get_clocks clk] period]"
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set count [dict create logic 0 filler 0 tap 0]
set area  [dict create logic 0.0 filler 0.0 tap 0.0]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  switch -glob -- [$master getType] {
    CORE_SPACER  { set kind filler }
    CORE_WELLTAP { set kind tap }
    default      { set kind logic }
  }
  dict incr count $kind
  dict set area $kind [expr {[dict get $area $kind] \
    + double([$master getWidth]) * [$master getHeight] / ($micron * $micron)}]
}
foreach kind {logic filler tap} {
  puts [format "%s %d %.4f" $kind [dict get $count $kind] [dict get $area $kind]]
}
foreach {name box} [list core [$block getCoreArea] die [$block getDieArea]] {
  puts [format "%s %.4f %.4f" $name \
    [expr {double([$box dx]) / $micron}] [expr {double([$box dy]) / $micron}]]
}

# ---------------------------------------------------------------- timing
if {$::env(MEASURE) eq "timing"} {
  section setup
  report_checks -path_delay max -group_path_count 1 -format full_clock_expanded \
    -fields {slew cap} -digits 4
  report_worst_slack -max -digits 4

  section hold
  report_checks -path_delay min -group_path_count 1 -format full_clock_expanded \
    -fields {slew cap} -digits 4
  report_worst_slack -min -digits 4

# ---------------------------------------------------------------- power
} elseif {$::env(MEASURE) eq "power"} {
  read_vcd -scope $::env(SCOPE) $::env(VCD)

  section activity
  report_activity_annotation

  section power
  report_power -digits 6
} else {
  error "measure.tcl: MEASURE is $::env(MEASURE), not timing or power"
}

section end
