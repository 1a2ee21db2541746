* zr_nand2_1 : NAND2 of the TMR triplet, drive 1, written apart from the layout
*
* Y = !(A & B). NMOS w = 0.72u in series, PMOS w = 1.12u in parallel,
* l = 0.13u throughout.

.subckt zr_nand2_1 A B Y VDD VSS
XMNA  Y   A  n1   VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMNB  n1  B  VSS  VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMPA  Y   A  VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMPB  Y   B  VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends zr_nand2_1
