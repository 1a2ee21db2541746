* zr_d2ra_andnand2_1 : D2RA AND-NAND2, drive 1, written apart from the layout
*
* Y = !(A & C), Z = A & C for correct pairs (B = !A, D = !C).
* Y pull-down  A.C + B.D.(A + C)   6 NMOS, dual pull-up 6 PMOS
* Z pull-down  B.(C + D) + A.D     5 NMOS, dual pull-up 5 PMOS
* NMOS w = 0.72u, PMOS w = 1.12u, l = 0.13u throughout.

.subckt zr_d2ra_andnand2_1 A B C D Y Z VDD VSS

* ---- Y half, pull-down ------------------------------------------------------
XMYN1  Y      A  ny_ac  VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMYN2  ny_ac  C  VSS    VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMYN3  Y      D  ny_d   VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMYN4  ny_d   B  ny_or  VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMYN5  ny_or  A  VSS    VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMYN6  ny_or  C  VSS    VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1

* ---- Y half, pull-up --------------------------------------------------------
XMYP1  Y      A  py_mid VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMYP2  Y      C  py_mid VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMYP3  py_mid B  VDD    VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMYP4  py_mid D  VDD    VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMYP5  py_mid C  py_ca  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMYP6  py_ca  A  VDD    VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* ---- Z half, pull-down ------------------------------------------------------
XMZN1  Z      B  nz_cd  VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMZN2  nz_cd  C  VSS    VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMZN3  nz_cd  D  VSS    VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMZN4  Z      D  nz_a   VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMZN5  nz_a   A  VSS    VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1

* ---- Z half, pull-up --------------------------------------------------------
XMZP1  Z      A  pz_mid VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMZP2  Z      D  pz_mid VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMZP3  pz_mid B  VDD    VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMZP4  pz_mid C  pz_cd  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMZP5  pz_cd  D  VDD    VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

.ends zr_d2ra_andnand2_1
