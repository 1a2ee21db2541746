* zr_d2ra_xorxnor2_1 : D2RA XOR-XNOR2, drive 1, written apart from the layout
*
* Y = !(A ^ C), Z = A ^ C for correct pairs (B = !A, D = !C).
* Both halves are one AOI22; Z is Y with A and B exchanged.
* Y pull-down  A.D + B.C   4 NMOS, dual pull-up (A + D).(B + C)  4 PMOS
* Z pull-down  A.C + B.D   4 NMOS, dual pull-up (A + C).(B + D)  4 PMOS
* NMOS w = 0.72u, PMOS w = 1.12u, l = 0.13u throughout.

.subckt zr_d2ra_xorxnor2_1 A B C D Y Z VDD VSS

* ---- Y half, pull-down ------------------------------------------------------
XMYN1  Y      A  ny_ad  VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMYN2  ny_ad  D  VSS    VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMYN3  Y      C  ny_bc  VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMYN4  ny_bc  B  VSS    VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1

* ---- Y half, pull-up --------------------------------------------------------
XMYP1  py_mid A  VDD    VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMYP2  py_mid D  VDD    VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMYP3  Y      B  py_mid VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMYP4  Y      C  py_mid VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* ---- Z half, pull-down ------------------------------------------------------
XMZN1  Z      A  nz_ac  VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMZN2  nz_ac  C  VSS    VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMZN3  Z      D  nz_bd  VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMZN4  nz_bd  B  VSS    VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1

* ---- Z half, pull-up --------------------------------------------------------
XMZP1  Z      A  pz_mid VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMZP2  Z      C  pz_mid VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMZP3  pz_mid B  VDD    VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMZP4  pz_mid D  VDD    VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

.ends zr_d2ra_xorxnor2_1
