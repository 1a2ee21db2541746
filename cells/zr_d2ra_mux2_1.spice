* zr_d2ra_mux2_1 : D2RA MUX2, drive 1, written apart from the layout
*
* Y = !(S ? C : A), Z = S ? C : A for correct pairs (B = !A, D = !C, T = !S).
* Y pull-down  T.(A.(C + D) + C.D + S) + S.(C.(A + B) + A.B)   13 NMOS
* Z pull-down  T.(B.(C + D) + C.D + S) + S.(D.(A + B) + A.B)   13 NMOS
* Each pull-up is the series-parallel dual, 13 PMOS. The faulty points with
* one pair at 00 and another at 11 are filled with 00 above C.D.T, S.T and
* A.B.S in both halves, for the fewest literals.
* NMOS w = 0.72u, PMOS w = 1.12u, l = 0.13u throughout.

.subckt zr_d2ra_mux2_1 A B C D S T Y Z VDD VSS

* ---- Y half, pull-down ------------------------------------------------------
XMYN1   Y     T  ny_t  VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMYN2   ny_t  S  VSS   VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMYN3   ny_t  A  ny_a  VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMYN4   ny_a  C  VSS   VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMYN5   ny_a  D  VSS   VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMYN6   ny_t  C  ny_c  VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMYN7   ny_c  D  VSS   VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMYN8   Y     S  ny_s  VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMYN9   ny_s  C  ny_m  VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMYN10  ny_m  A  VSS   VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMYN11  ny_m  B  VSS   VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMYN12  ny_s  A  ny_b  VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMYN13  ny_b  B  VSS   VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1

* ---- Y half, pull-up --------------------------------------------------------
XMYP1   py_1  T  VDD   VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMYP2   py_1  S  py_x  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMYP3   py_a  A  VDD   VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMYP4   py_d  C  VDD   VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMYP5   py_a  D  py_d  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMYP6   py_x  C  py_a  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMYP7   py_x  D  py_a  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMYP8   Y     S  py_1  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMYP9   py_w  C  py_1  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMYP10  py_b  A  py_1  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMYP11  py_w  B  py_b  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMYP12  Y     A  py_w  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMYP13  Y     B  py_w  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* ---- Z half, pull-down ------------------------------------------------------
XMZN1   Z     T  nz_t  VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMZN2   nz_t  S  VSS   VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMZN3   nz_t  B  nz_b  VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMZN4   nz_b  D  VSS   VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMZN5   nz_b  C  VSS   VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMZN6   nz_t  D  nz_d  VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMZN7   nz_d  C  VSS   VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMZN8   Z     S  nz_s  VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMZN9   nz_s  D  nz_m  VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMZN10  nz_m  B  VSS   VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMZN11  nz_m  A  VSS   VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMZN12  nz_s  B  nz_a  VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMZN13  nz_a  A  VSS   VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1

* ---- Z half, pull-up --------------------------------------------------------
XMZP1   pz_1  T  VDD   VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMZP2   pz_1  S  pz_x  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMZP3   pz_b  B  VDD   VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMZP4   pz_c  D  VDD   VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMZP5   pz_b  C  pz_c  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMZP6   pz_x  D  pz_b  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMZP7   pz_x  C  pz_b  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMZP8   Z     S  pz_1  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMZP9   pz_w  D  pz_1  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMZP10  pz_a  B  pz_1  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMZP11  pz_w  A  pz_a  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMZP12  Z     B  pz_w  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMZP13  Z     A  pz_w  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

.ends zr_d2ra_mux2_1
