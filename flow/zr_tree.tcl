# =============================================================================
# zr_tree.tcl : place, route and extract one AND-NAND tree
# =============================================================================
set kit      $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
if {![info exists ::env(FLOW_HOME)] || [string trim $::env(FLOW_HOME)] eq ""} {
  error "FLOW_HOME is not set; it must name the flow folder of OpenROAD-flow-scripts"
}
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set build    [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : "build"}]
if {![info exists ::env(TREE)] || $::env(TREE) eq ""} {
  error "TREE names no row (kit, d2ra, tmr, filter_short or filter_long)"
}
set tree     $::env(TREE)
set design   zr_tree_$tree
set out      $build/trees/$tree
set started  [clock milliseconds]

if {[info exists ::env(JOBS)] && $::env(JOBS) ne ""} {
  set_thread_count $::env(JOBS)
} else {
  set_thread_count [exec nproc]
}
file mkdir $out

# =============================================================================
# Libraries and netlist
# =============================================================================
read_lef     $kit/lef/sg13g2_tech.lef
read_lef     $kit/lef/sg13g2_stdcell.lef
read_lef     lef/zurad.lef
read_verilog flow/trees/$design.v
link_design  $design

# =============================================================================
# Floorplan
# =============================================================================
# Every row is placed at the same utilisation, so no tree gains from a looser
# die than another.
set utilisation 40
initialize_floorplan -site CoreSite -additional_sites zr_dh_site \
  -utilization $utilisation -aspect_ratio 1 -core_space {3.78 3.78 3.84 3.84}
source $platform/make_tracks.tcl
place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance 2

# =============================================================================
# Power grid
# =============================================================================
source flow/zr_power.tcl

# =============================================================================
# Placement
# =============================================================================
# The pins are placed again once the cells have moved, so that each port sits
# beside its driver and no tree pays for port wire across the die.
global_placement -density 0.6
place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance 2
detailed_placement
check_placement -verbose

# =============================================================================
# Routing
# =============================================================================
source flow/zr_route.tcl

# =============================================================================
# Extraction
# =============================================================================
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $out/$design.spef
write_verilog $out/$design.v
write_db      $out/$design.odb
write_def     $out/$design.def

# =============================================================================
# Figures
# =============================================================================
# A net counts as internal when no port is on it and every cell on it belongs
# to the tree, which leaves out the driver nets and the root outputs.
proc is_driver {instance} {
  return [string match {drv*} [$instance getName]]
}

set block        [ord::get_db_block]
set micron       [$block getDbUnitsPerMicron]
set cell_area    0.0
set driver_area  0.0
set cells        0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  set area [expr {double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
  if {[is_driver $instance]} {
    set driver_area [expr {$driver_area + $area}]
  } else {
    set cell_area [expr {$cell_area + $area}]
    incr cells
  }
}

set internal {}
foreach net [$block getNets] {
  if {[$net getSigType] ne "SIGNAL" || [llength [$net getBTerms]] > 0} {
    continue
  }
  set inside 1
  foreach iterm [$net getITerms] {
    if {[is_driver [$iterm getInst]]} {
      set inside 0
    }
  }
  if {$inside} {
    lappend internal [$net getName]
  }
}

# report_wire_length gives each net's detailed route in um, a line a net
report_wire_length -net $internal -detailed_route -file $out/internal_wire.txt
set internal_um 0.0
set counted 0
set lengths [open $out/internal_wire.txt]
foreach line [split [read $lengths] "\n"] {
  if {[lindex $line 0] ne "drt:"} {
    continue
  }
  if {[lindex $line 2] <= 0} {
    error "internal net [lindex $line 1] has no routed wire"
  }
  set internal_um [expr {$internal_um + [lindex $line 2]}]
  incr counted
}
close $lengths
if {$counted != [llength $internal]} {
  error "report_wire_length gave $counted of [llength $internal] internal nets"
}

if {[catch {exec git describe --always --dirty} commit]} {
  set commit "unknown (git describe failed)"
}

set die [$block getDieArea]
set figures [open $out/tree.txt w]
puts $figures "tree            $tree"
puts $figures "utilisation     $utilisation"
puts $figures "cells           $cells"
puts $figures "cell_area_um2   [format %.4f $cell_area]"
puts $figures "driver_area_um2 [format %.4f $driver_area]"
puts $figures "internal_nets   [llength $internal]"
puts $figures "internal_wire_um [format %.3f $internal_um]"
puts $figures "commit          $commit"
puts $figures "seconds         [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]"
puts $figures "die_um          [format "%.2f %.2f" [expr {double([$die dx]) / $micron}] [expr {double([$die dy]) / $micron}]]"
close $figures
