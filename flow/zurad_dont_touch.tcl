# =============================================================================
# zurad_dont_touch.tcl : keeps filter instances through optimisation
# =============================================================================
# The filters are buffers by function, so remove_buffers would delete them and
# repair_timing would unbuffer or swap them. Source it after global_connect,
# which leaves the supply pins of dont_touch instances unconnected.
foreach inst [get_cells -hierarchical *] {
  if {[string match zr_filter_* [get_property $inst ref_name]]} {
    set_dont_touch $inst
  }
}
