* zr_inv3_1 : triple-parallel inverter, drive 1, written apart from the layout
*
* Y = !A. Three inverters in parallel share the input and the output, so a
* strike on one of them cannot flip Y (thesis, Section 4.3.3).
* NMOS w = 0.72u, PMOS w = 1.12u, l = 0.13u throughout.

.subckt zr_inv3_1 A Y VDD VSS
XMN1  Y  A  VSS  VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMN2  Y  A  VSS  VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMN3  Y  A  VSS  VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMP1  Y  A  VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP2  Y  A  VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP3  Y  A  VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends zr_inv3_1
