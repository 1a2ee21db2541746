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

# Magic reports a failed read only in its log and exits 0, so the loaded
# block is checked for placed cells before anything is written.
load zr_block
set placed [cellname list children zr_block]
if {[llength $placed] == 0} {
  puts stderr "error: zr_block holds no cells after def read of $out/final.def"
  exit 1
}
select top cell
gds write $out/final.gds

quit -noprompt
