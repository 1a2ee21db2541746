# =============================================================================
# zr_power.tcl : supply connections and power grid of a block
# =============================================================================
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins TopMetal1
add_pdn_stripe  -grid grid -layer Metal1    -width 0.44 -followpins
add_pdn_stripe  -grid grid -layer TopMetal1 -width 2.20 -pitch 15.12 -offset 3.78
add_pdn_connect -grid grid -layers {Metal1 TopMetal1}
pdngen
