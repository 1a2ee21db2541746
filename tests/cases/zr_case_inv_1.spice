* zr_case_inv_1 : single-height test inverter, not a library cell
*
* Y = !A. Drawn on CoreSite to hold the single-row template.

.subckt zr_case_inv_1 A Y VDD VSS
XMN  Y  A  VSS  VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1
XMP  Y  A  VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends zr_case_inv_1
