set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_db [file join $results 6_final.odb]

# The load in the constraints is timed wrongly unless the parasitics are read after it.
set ::clock_tree_built 1
source $::env(HARVEST_SDC)
read_spef [file join $results 6_final.spef]

puts "corner $::env(FLOW_CORNER) liberty [file tail $::env(FLOW_LIBERTY)]"

# TIMING
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_delay -min_delay -recovery -removal -clock_gating_setup -clock_gating_hold -violators
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# ELECTRICAL
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violations [sta::max_slew_violation_count]"
puts "max capacitance violations [sta::max_capacitance_violation_count]"
puts "max fanout violations [sta::max_fanout_violation_count]"
check_antennas

# UNROUTED NETS
# A signal net with two or more pins and no wire.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
puts "unrouted nets $unrouted"

# POWER
# The clock runs at 10 MHz without pause and every other input toggles once in ten cycles. The
# registers take the activity that propagates from them, which is more than a search makes.
set_power_activity -input -activity 0.1
report_power -digits 6

# CELLS
# Taps, fill and decaps are left out of the count and the area.
set cells 0
set area 0.0
set clock_gates 0
foreach instance [[ord::get_db_block] getInsts] {
  set master [$instance getMaster]
  if {[$master getType] ne "CORE" || [regexp {__(decap|fill)} [$master getName]]} continue
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight] / 1e6}]
  if {[string match sky130_fd_sc_hd__dlclkp_* [$master getName]]} {
    incr clock_gates
  }
}
puts "logic cells $cells"
puts [format "logic area %.2f um2" $area]
puts "clock gates $clock_gates"

puts "sta complete"
