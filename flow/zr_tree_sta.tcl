# =============================================================================
# zr_tree_sta.tcl : worst delay of one routed tree at one corner
# =============================================================================
foreach name {TREE CORNER LIBERTY} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}
set build  [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : "build"}]
set tree   $::env(TREE)
set corner $::env(CORNER)
set design zr_tree_$tree
set out    $build/trees/$tree

# =============================================================================
# Design
# =============================================================================
# Every cell, the kit's included, is timed on Liberty from zurad char, so the
# kit tree and its rivals share one characteriser.
foreach library $::env(LIBERTY) {
  if {![file exists $library]} {
    error "no Liberty $library"
  }
  read_liberty $library
}
read_verilog flow/trees/$design.v
link_design  $design
read_spef    $out/$design.spef

# link_design leaves a cell without Liberty as a black box, which times as no path
foreach instance [get_cells *] {
  set cell [get_property $instance ref_name]
  if {[llength [get_lib_cells -quiet */$cell]] == 0} {
    error "no Liberty cell $cell for [get_full_name $instance]"
  }
}

set_input_transition 0.0966 [all_inputs]
set_load             0.0234 [all_outputs]

# =============================================================================
# Worst delay
# =============================================================================
# An unconstrained path has the slack of minus its arrival, so the first path
# of each search is the slowest one. A single-rail tree is unate, so half of
# the edge pairs have no path.
set report  [open $out/sta_$corner.txt w]
set worst   -1.0
set slowest {}
set found   {}
foreach from {rise fall} {
  foreach port {y z} {
    foreach to {rise fall} {
      set ends [find_timing_paths -unconstrained -path_delay max -group_path_count 1 \
                  -${from}_from [all_inputs] -${to}_to [get_ports $port]]
      if {[llength $ends] == 0} {
        continue
      }
      dict incr found $port
      set points  [get_property [lindex $ends 0] points]
      set start   [get_full_name [get_property [lindex $points 0] pin]]
      set arrival [get_property [lindex $points end] arrival]
      puts $report [format "path  %-6s %-4s %-2s %-4s %.4f" $start $from $port $to $arrival]
      if {$arrival > $worst} {
        set worst   $arrival
        set slowest [list $start $from $port $to]
      }
    }
  }
}
foreach port {y z} {
  if {![dict exists $found $port]} {
    error "no path from any input to $port"
  }
}
puts $report [format "worst %-6s %-4s %-2s %-4s %.4f" {*}$slowest $worst]
close $report

lassign $slowest start from port to
report_checks -unconstrained -path_delay max -digits 4 -fields {slew cap} \
  -${from}_from [get_ports $start] -${to}_to [get_ports $port] \
  > $out/sta_${corner}_path.txt
