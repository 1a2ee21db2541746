# =============================================================================
# placed.tcl : instances, filter supplies and legality of a placed ODB
# =============================================================================
read_db $::env(PLACED_ODB)
set block [ord::get_db_block]

# ---- instances ------------------------------------------------------------------
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  puts "instance [$inst getName] $master [$inst getPlacementStatus] [$inst isDoNotTouch]"
  if {![string match zr_* $master]} {
    continue
  }
  foreach iterm [$inst getITerms] {
    set type [[$iterm getMTerm] getSigType]
    if {$type ne "POWER" && $type ne "GROUND"} {
      continue
    }
    set net [$iterm getNet]
    set name [expr {$net eq "NULL" ? "none" : [$net getName]}]
    puts "supply [$inst getName] [[$iterm getMTerm] getName] $name"
  }
}

# ---- legality -------------------------------------------------------------------
if {[catch {check_placement -verbose} message]} {
  puts "check_placement failed: $message"
} else {
  puts "check_placement clean"
}
