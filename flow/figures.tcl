# The routed logic's figures at one corner: openroad -exit flow/figures.tcl, with FIGURES_ODB,
# FIGURES_SDC, FIGURES_SPEF, FIGURES_LIB and FIGURES_CORNER set by flow/run_flow.py.
# At every corner: the worst setup and hold slack, with the SDC's derate and the extracted wires.
# With FIGURES_LAYOUT = 1 also: antenna violations, unrouted nets, cells and area.
read_liberty $::env(FIGURES_LIB)
read_db $::env(FIGURES_ODB)
# the committed SDC, with the tree built (it then propagates the clock)
set ::clock_tree_built 1
read_sdc $::env(FIGURES_SDC)
read_spef $::env(FIGURES_SPEF)
set_propagated_clock [all_clocks]

puts "corner $::env(FIGURES_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

if { $::env(FIGURES_LAYOUT) == 1 } {
  check_antennas

  # a signal net with two or more pins and no wire is unrouted
  set unrouted 0
  set cells 0
  set area 0.0
  set block [ord::get_db_block]
  foreach net [$block getNets] {
    if { [$net isSpecial] || [$net getSigType] == "POWER" || [$net getSigType] == "GROUND" } {
      continue
    }
    if { [$net getITermCount] + [$net getBTermCount] >= 2 && [$net getWire] == "NULL" } {
      incr unrouted
    }
  }
  # cells: every instance but the fillers, and by the module instance that synthesis kept them
  # in (the name's part before the first /); the flow's own buffers, tree and ties sit at the top
  set per_module [dict create]
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if { [$master getType] == "CORE_SPACER" } {
      continue
    }
    set cell_area [expr { [$master getWidth] * [$master getHeight] }]
    incr cells
    set area [expr { $area + $cell_area }]
    set name [$inst getName]
    set module [expr { [string first "/" $name] < 0 ? "top" : [lindex [split $name "/"] 0] }]
    dict incr per_module "$module cells"
    if { ![dict exists $per_module "$module area"] } {
      dict set per_module "$module area" 0.0
    }
    dict set per_module "$module area" [expr { [dict get $per_module "$module area"] + $cell_area }]
  }
  set dbu [$block getDbUnitsPerMicron]
  puts "unrouted nets $unrouted"
  puts [format "cells %d area %.1f um2" $cells [expr { $area / $dbu / $dbu }]]
  foreach key [lsort [dict keys $per_module "* cells"]] {
    set module [lindex $key 0]
    puts [format "module %s cells %d area %.1f um2" $module [dict get $per_module "$module cells"] \
            [expr { [dict get $per_module "$module area"] / $dbu / $dbu }]]
  }
  set core [$block getCoreArea]
  puts [format "core %.2f x %.2f um" [expr { [$core dx] / double($dbu) }] [expr { [$core dy] / double($dbu) }]]
}
