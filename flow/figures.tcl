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
  # cells: every instance but the fillers
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if { [$master getType] == "CORE_SPACER" } {
      continue
    }
    incr cells
    set area [expr { $area + [$master getWidth] * [$master getHeight] }]
  }
  set dbu [$block getDbUnitsPerMicron]
  puts "unrouted nets $unrouted"
  puts [format "cells %d area %.1f um2" $cells [expr { $area / $dbu / $dbu }]]
  set core [$block getCoreArea]
  puts [format "core %.2f x %.2f um" [expr { [$core dx] / double($dbu) }] [expr { [$core dy] / double($dbu) }]]
}
