# =============================================================================
# dont_touch.tcl : filter trees through remove_buffers and repair_timing
# =============================================================================
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
read_lef     $kit/lef/sg13g2_tech.lef
read_lef     $kit/lef/sg13g2_stdcell.lef
read_lef     lef/zurad.lef
read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty lib/zurad_typ_1p20V_25C.lib
read_verilog flow/trees/zr_tree_filter_short.v
read_verilog flow/trees/zr_tree_filter_long.v
read_verilog tests/cases/filter_trees.v
link_design  filter_trees

proc report_filters {step} {
  foreach inst [get_cells -hierarchical *] {
    puts "$step [get_full_name $inst] [get_property $inst ref_name]"
  }
}

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
if {$::env(DONT_TOUCH) eq "1"} {
  source flow/zurad_dont_touch.tcl
}
report_filters linked

# ---- placement and a clock the filters cannot meet ----------------------------
initialize_floorplan -site CoreSite -utilization 20 -aspect_ratio 1 -core_space 5
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/make_tracks.tcl
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -skip_io -density 0.5
create_clock -name virtual_clock -period 0.2
set_input_delay  0 -clock virtual_clock [all_inputs]
set_output_delay 0 -clock virtual_clock [all_outputs]
set_wire_rc -signal -layer Metal2
estimate_parasitics -placement

# ---- optimisation -----------------------------------------------------------
if {$::env(STEP) eq "remove_buffers"} {
  remove_buffers
} elseif {$::env(STEP) eq "repair_timing"} {
  repair_timing -setup
} else {
  error "unknown STEP $::env(STEP)"
}
report_filters optimised
