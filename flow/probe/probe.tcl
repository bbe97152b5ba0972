# Probe block: our cells among kit flip-flops, placed and routed from the committed LEFs

set here [file dirname [file normalize [info script]]]
set repo [file dirname [file dirname $here]]
source [file join $here summary.tcl]

# Inputs and outputs
set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
if {[info exists ::env(PROBE_DIR)]} {
  set out_dir [file normalize $::env(PROBE_DIR)]
} else {
  set out_dir [file join $repo build probe]
}
if {[info exists ::env(KAWA_LEFS)]} {
  set kawa_lefs $::env(KAWA_LEFS)
} else {
  set kawa_lefs [lsort [glob [file join $repo cells * *.lef]]]
}
set drc_report [file join $out_dir probe_drc.rpt]
file mkdir $out_dir
file delete -force $drc_report

# Each run places the block at one utilisation, with our cells or with the kit cells in their place.
set utilisation 64
if {[info exists ::env(PROBE_UTILISATION)]} {
  set utilisation $::env(PROBE_UTILISATION)
}
if {![string is entier -strict $utilisation] || $utilisation < 10 || $utilisation > 90} {
  error "PROBE_UTILISATION must be a whole percentage from 10 to 90, not '$utilisation'"
}
set cells kawa
if {[info exists ::env(PROBE_CELLS)]} {
  set cells $::env(PROBE_CELLS)
}
if {$cells ni {kawa kit}} {
  error "PROBE_CELLS must be kawa or kit, not '$cells'"
}
# The placement density keeps the same headroom over the utilisation at every size (0.70 at 64%).
set density [format %.2f [expr {$utilisation / 100.0 + 0.06}]]
set route_seed 17
set route_iterations 64
set_thread_count 1

# Design
read_lef [file join $platform lef sg13g2_tech.lef]
read_lef [file join $platform lef sg13g2_stdcell.lef]
foreach lef $kawa_lefs {
  read_lef $lef
}
set netlist [file join $here probe.v]
if {$cells eq "kit"} {
  set stream [open $netlist]
  set text [read $stream]
  close $stream
  set netlist [file join $out_dir probe_kit.v]
  set stream [open $netlist w]
  puts $stream "// Written by flow/probe/probe.tcl (make probe) from probe.v, with kit cells in place of ours"
  puts -nonewline $stream [kit_netlist $text]
  close $stream
}
read_verilog $netlist
link_design kawa_probe

# Floorplan
# We size the core here, in whole sites and rows from the die origin, because make_tracks.tcl
# starts its tracks at the die origin. initialize_floorplan -utilization snaps its core inwards
# instead, which gave 65.6% for 64% on this block.
set microns [[ord::get_db_block] getDbUnitsPerMicron]
proc um {length} {
  return [format %.3f [expr {double($length) / $::microns}]]
}
foreach lib [[ord::get_db] getLibs] {
  if {[set found [$lib findSite CoreSite]] ne "NULL"} {
    set site $found
  }
}
set site_width [$site getWidth]
set row_height [$site getHeight]
set cell_area 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight]}]
}
set wanted_area [expr {$cell_area * 100.0 / $utilisation}]
set rows [expr {max(1, round(sqrt($wanted_area) / $row_height))}]
set columns [expr {int(ceil($wanted_area / ($rows * $row_height) / $site_width))}]
set margin_x [expr {8 * $site_width}]
set margin_y $row_height
set core_x [expr {$margin_x + $columns * $site_width}]
set core_y [expr {$margin_y + $rows * $row_height}]
initialize_floorplan -site CoreSite \
  -die_area [list 0 0 [um [expr {$core_x + $margin_x}]] [um [expr {$core_y + $margin_y}]]] \
  -core_area [list [um $margin_x] [um $margin_y] [um $core_x] [um $core_y]]
source [file join $repo flow make_tracks.tcl]

# Power grid
# Metal4 straps over the core drop Via1 to Via3 stacks onto the rails through every cell that they
# cross, as a block's grid does, so the cells must keep their Metal2 clear of the rails.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name probe_grid -pins Metal4
add_pdn_stripe -grid probe_grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid probe_grid -layer Metal4 -width 0.84 -pitch 9.6 -offset 2.4
add_pdn_connect -grid probe_grid -layers {Metal1 Metal4}
pdngen

# Placement
set started [clock milliseconds]
global_placement -skip_io -density $density
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density $density
detailed_placement
# Every empty site gets a kit filler, because the NWell pieces on either side of a gap are closer
# than NW.b allows (0.62 um).
filler_placement {sg13g2_fill_1 sg13g2_fill_2}
check_placement -verbose

# Routing
# Vias into Metal1 pins must lie wholly on the pin, as our pins offer two such landings each. Without it the
# router also takes vias whose Metal1 hangs off a pin, on kit cells and ours alike, and the off-pin check
# after this run fails on every such via at our pins.
set_routing_layers -signal Metal2-Metal5
global_route
utl::teeStringBegin
detailed_route -via_in_pin_bottom_layer Metal1 -via_in_pin_top_layer Metal1 -or_seed $route_seed \
  -droute_end_iter $route_iterations -output_drc $drc_report -verbose 1
set route_log [utl::teeStringEnd]
set place_to_route [expr {([clock milliseconds] - $started) / 1000.0}]
if {![design_is_routed]} {
  error "detailed routing left nets unrouted"
}

write_db [file join $out_dir probe.odb]
write_def [file join $out_dir probe.def]

# Summary
set block [ord::get_db_block]

set masters [dict create]
set cell_area 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  dict incr masters [$master getName]
  if {[$master getType] ne "CORE_SPACER"} {
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight]}]
  }
}
set instances {}
foreach name [lsort [dict keys $masters]] {
  lappend instances $name [dict get $masters $name]
}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy]}]

set router_count [detailed_route_num_drvs]
set report_count [drc_report_count $drc_report]
set iterations [drt_iteration_violations $route_log]

set summary [json_object [list \
  generated_by [json_string "make probe"] \
  command [json_string "openroad -exit -no_init -threads 1 flow/probe/probe.tcl"] \
  design [json_string [$block getName]] \
  cells [json_string $cells] \
  instances [json_object $instances "  "] \
  instance_count [llength [$block getInsts]] \
  core_area_um2 [format %.3f [expr {$core_area / $microns / $microns}]] \
  target_utilisation $utilisation \
  utilisation [format %.4f [expr {$cell_area / $core_area}]] \
  placement_density $density \
  route_seed $route_seed \
  route_iterations $route_iterations \
  drt_violations $router_count \
  drc_report_violations $report_count \
  drt_iteration_violations [json_array $iterations] \
  wire_length_um [drt_wire_length $route_log] \
  place_to_route_s [format %.1f $place_to_route]]]
set stream [open [file join $out_dir probe.json] w]
puts $stream $summary
close $stream
puts $summary

routing_verdict $router_count $report_count [lindex $iterations end]
