# =============================================================================
# zr_route.tcl : global and detailed routing of a placed block
# =============================================================================
# The caller sets out, the folder of the guide and the violation report.
set_routing_layers -signal Metal2-Metal5
set_global_routing_layer_adjustment Metal2-Metal5 0.05
global_route -guide_file $out/route.guide

detailed_route -or_seed 42 -output_drc $out/route_drc.rpt
if {[file exists $out/route_drc.rpt] && [file size $out/route_drc.rpt] > 0} {
  error "detailed routing left violations in $out/route_drc.rpt"
}
