# =============================================================================
# lef_order.tcl : library LEF read in name order, D2RA cell legalised
# =============================================================================
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set library [expr {[info exists ::env(LEF_DIR)] ? $::env(LEF_DIR) : "lef"}]

# ---- platform first, then the library as a user globs it ----------------------------
# Kit:     tech LEF, then the cell LEF that defines CoreSite, as ORFS reads a platform.
# Library: every *.lef in name order, as ADDITIONAL_LEFS from a glob.
read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
foreach lef [lsort [glob $library/*.lef]] {
  puts "read $lef"
  read_lef $lef
}
read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty lib/zurad_typ_1p20V_25C.lib
read_verilog tests/cases/d2ra_alone.v
link_design  d2ra_alone

initialize_floorplan -site CoreSite -additional_sites zr_dh_site \
  -die_area {0 0 40 40} -core_area {3.84 3.78 36.48 34.02}

# ---- off-grid start, then legalise ----------------------------------------------------
set block [ord::get_db_block]
set dbu   [$block getDefUnits]
foreach {name x y} {gate 13.07 17.31 inv_b 5.11 9.02 inv_d 25.5 22.2} {
  set inst [$block findInst $name]
  $inst setLocation [expr {round($x * $dbu)}] [expr {round($y * $dbu)}]
  $inst setPlacementStatus PLACED
}
detailed_placement

foreach name {gate inv_b inv_d} {
  set inst [$block findInst $name]
  puts "placed $name [[[$inst getMaster] getSite] getName] [$inst getOrient] [join [$inst getLocation]]"
}
if {[catch {check_placement -verbose} message]} {
  puts "check_placement failed: $message"
} else {
  puts "check_placement clean"
}
