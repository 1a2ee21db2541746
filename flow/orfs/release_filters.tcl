# =============================================================================
# release_filters.tcl : lifts dont_touch on filters before the power grid
# =============================================================================
# global_connect leaves the supply pins of dont_touch instances unconnected.
# POST_PDN_TCL sets dont_touch again once the grid is connected.
foreach inst [get_cells -hierarchical *] {
  if {[string match zr_filter_* [get_property $inst ref_name]]} {
    unset_dont_touch $inst
  }
}
