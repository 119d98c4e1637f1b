# One corner of the routed klockring_ctrl: its worst slacks, cells and area, for benches/flow.py
foreach lib $::env(FLOW_LIBS) { read_liberty $lib }
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef $::env(FLOW_RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(FLOW_SDC)
# The SDC's loads came after the first SPEF, so it is read again.
read_spef $::env(FLOW_RESULTS)/6_final.spef

check_setup -verbose
puts "flow_timing corner $::env(FLOW_CORNER)"
puts "flow_timing setup_s [sta::worst_slack_cmd max]"
puts "flow_timing hold_s [sta::worst_slack_cmd min]"

# Logic cells: every instance but fillers, decaps and taps
set cells 0
set area 0.0
set block [ord::get_db_block]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[regexp {^(FILLER|DECAP|TAPCELL)} [$master getName]]} continue
    incr cells
    set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
set core [$block getCoreArea]
set core_area [expr {[ord::dbu_to_microns [$core dx]] * [ord::dbu_to_microns [$core dy]]}]
set die [$block getDieArea]
puts "flow_timing cells $cells"
puts "flow_timing cell_area_um2 $area"
puts "flow_timing core_area_um2 $core_area"
puts "flow_timing die_area_um2 [expr {[ord::dbu_to_microns [$die dx]] * [ord::dbu_to_microns [$die dy]]}]"

# Worst paths, for the log
report_checks -path_delay min_max
