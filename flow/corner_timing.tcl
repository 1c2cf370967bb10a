set results $::env(SEQUENCER_RESULTS)
set corner  $::env(SEQUENCER_CORNER)

# One Liberty corner a session, so that the forwarded clock's latency and the
# data it meets come from the same corner.
read_liberty $::env(SEQUENCER_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

# The SDC sets the port loads, which are timed only after the SPEF is read again.
read_spef $results/6_final.spef

# CHECKS
check_setup -verbose
# A clock gate's latch that borrows reports zero slack at its D pin, and
# what it borrows is checked again at the gate. Such a check is left out of
# the worst setup slack and printed alone; a latch that misses stays in.
set setup_worst 1e30
set borrowing {}
foreach path [find_timing_paths -path_delay max -group_path_count 100000 -endpoint_path_count 1] {
  set slack [get_property $path slack]
  if {[$path is_latch_check] && $slack >= 0} {
    lappend borrowing [get_full_name [get_property $path endpoint]]
    continue
  }
  set setup_worst [expr {min($setup_worst, $slack)}]
}
# get_property gives the slack in ns already. With no path timed nothing is
# printed, so the bench fails.
if {$setup_worst < 1e30} {
  puts "setup_slack_${corner}_ns = [format %.4f $setup_worst]"
}
puts "latches_borrowing_${corner} = [llength $borrowing]"
puts "hold_slack_${corner}_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"

# CLKC GATE
# The SDC finds the gate behind CLKC and leaves its enable pin in gate_enable.
foreach {kind delay} {setup max hold min} {
  set path [find_timing_paths -through $gate_enable -path_delay $delay]
  puts "clkc_gate_${kind}_${corner}_ns = [format %.4f [get_property $path slack]]"
}

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# SIZE
set block [ord::get_db_block]
set cells 0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master getType] eq "CORE" && ![string match "*decap*" [$master getName]]} { incr cells }
}
set micron [[$block getDb] getDbuPerMicron]
set core [$block getCoreArea]
set die [$block getDieArea]
puts "cells = $cells"
puts "core_area_um2 = [format %.1f [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]"
puts "die_area_um2 = [format %.1f [expr {double([$die dx]) * [$die dy] / $micron / $micron}]]"
