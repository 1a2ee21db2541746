* zr_maj3_2 : majority of three, drive 2, written apart from the layout
*
* X = A.B + A.C + B.C. The inverting stage is that of zr_maj3_1: mb is
* pulled down through three two-high stacks, one for each pair of inputs,
* and pulled up through the same stacks in PMOS. The output inverter has two
* fingers, as the drive-2 inverters of the kit have.
* NMOS w = 0.72u and PMOS w = 1.12u a finger, l = 0.13u throughout.

.subckt zr_maj3_2 A B C X VDD VSS

* ---- inverting majority, pull-down -----------------------------------------
XMN1  mb  A  na   VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMN2  na  B  VSS  VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMN3  mb  A  nb   VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMN4  nb  C  VSS  VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMN5  mb  B  nc   VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMN6  nc  C  VSS  VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1

* ---- inverting majority, pull-up -------------------------------------------
XMP1  mb  A  pa   VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP2  pa  B  VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP3  mb  A  pb   VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP4  pb  C  VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP5  mb  B  pc   VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP6  pc  C  VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* ---- output inverter, two fingers -------------------------------------------
XMN7  X   mb VSS  VSS  sg13_lv_nmos w=1.44u l=0.13u ng=2 m=1
XMP7  X   mb VDD  VDD  sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1

.ends zr_maj3_2
