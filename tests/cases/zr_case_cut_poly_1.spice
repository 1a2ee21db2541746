* zr_case_cut_poly_1 : transmission gate on a cut poly column, test cell
*
* Z = !(E ? !IN : Z held), with EN = !E. The transmission gate XMTN/XMTP
* shares one poly column, cut between its NMOS and PMOS rows, so each gate
* takes a poly contact of its own. Narrow gate devices leave room for both
* contacts in the gap between the rows.

.subckt zr_case_cut_poly_1 IN E EN Z VDD VSS
XMI1N  A  IN  VSS  VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1
XMI1P  A  IN  VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1
XMTN   Y  E   A    VSS  sg13_lv_nmos w=0.42u l=0.13u ng=1
XMTP   Y  EN  A    VDD  sg13_lv_pmos w=0.80u l=0.13u ng=1
XMI2N  Z  Y   VSS  VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1
XMI2P  Z  Y   VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends zr_case_cut_poly_1
