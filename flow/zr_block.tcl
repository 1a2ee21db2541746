# =============================================================================
# zr_block.tcl : place and route of the ZURAD block
# =============================================================================
set kit      $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
if {![info exists ::env(FLOW_HOME)] || [string trim $::env(FLOW_HOME)] eq ""} {
  error "FLOW_HOME is not set; it must name the flow folder of OpenROAD-flow-scripts"
}
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set build    [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : "build"}]
set out      $build/block/zr_block

if {[info exists ::env(JOBS)] && $::env(JOBS) ne ""} {
  set threads $::env(JOBS)
} else {
  set threads [exec nproc]
}
set_thread_count $threads
file mkdir $out

# =============================================================================
# Libraries and netlist
# =============================================================================
# The shipped library LEF is read, SITE ahead of the macros, as a user reads
# it. The sign-off's rebuilt check holds it equal to the LEF built beside the
# GDS that Magic streams.
read_lef     $kit/lef/sg13g2_tech.lef
read_lef     $kit/lef/sg13g2_stdcell.lef
read_lef     lef/zurad.lef
read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty lib/zurad_typ_1p20V_25C.lib

foreach tree [lsort [glob flow/trees/zr_tree_*.v]] {
  read_verilog $tree
}
read_verilog flow/zr_block.v
link_design  zr_block

# =============================================================================
# Floorplan
# =============================================================================
initialize_floorplan -site CoreSite -additional_sites zr_dh_site \
  -utilization 35 -aspect_ratio 1 -core_space {3.78 3.78 3.84 3.84}
source $platform/make_tracks.tcl

place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance 2

# =============================================================================
# Power grid
# =============================================================================
source flow/zr_power.tcl

# global_connect skips dont_touch instances, so the filters are kept only now
source flow/zurad_dont_touch.tcl

# =============================================================================
# Placement
# =============================================================================
# improve_placement fails with DPL-0400 on multi-height cells, so the legal
# result of detailed_placement is kept as it is.
global_placement -density 0.5
detailed_placement
check_placement -verbose

# Decap cells are left out of the fill because they break M1.b.
filler_placement {sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1}
check_placement -verbose

# =============================================================================
# Routing
# =============================================================================
source flow/zr_route.tcl

# =============================================================================
# Outputs
# =============================================================================
write_db  $out/final.odb
write_def $out/final.def
