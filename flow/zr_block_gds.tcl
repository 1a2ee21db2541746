# =============================================================================
# zr_block_gds.tcl : stream the routed ZURAD block to GDS
# =============================================================================
set kit   $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set build [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : "build"}]
set out   $build/block/zr_block

# ---- cell layouts -----------------------------------------------------------
# Cells are read readonly so that their own GDS is written back unchanged,
# instead of being regenerated from Magic's layers.
gds readonly true
gds read $kit/gds/sg13g2_stdcell.gds
foreach layout [lsort [glob $build/gds/*.gds]] {
  gds read $layout
}

# ---- routed block -----------------------------------------------------------
lef read $kit/lef/sg13g2_tech.lef
def read $out/final.def

load zr_block
select top cell
gds write $out/final.gds

quit -noprompt
