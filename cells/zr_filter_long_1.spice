* zr_filter_long_1 : delay-and-guard-gate filter, long delay, drive 1
*
* X = A at steady state. The guard gate is a static C-element on A and its
* delayed copy, so a pulse on A shorter than the chain delay leaves X alone,
* and a weak keeper holds guard while the two inputs disagree. The chain keeps
* the short filter's two stages and lengthens both gates, because a longer
* first stage charging the larger gate of a longer second stage gives more
* delay per um of cell width than further stages. Their 1.0 um of gate length
* fits 14 sites. The first stage's PMOS is narrower than the short filter's
* to even the rejection of the two senses at the slow corner. The
* filter_hold bench drives the inner net delay by name.

.subckt zr_filter_long_1 A X VDD VSS

* ---- delay chain ------------------------------------------------------------
XMDN1  delay_b   A        VSS       VSS  sg13_lv_nmos w=0.15u l=0.60u ng=1 m=1
XMDP1  delay_b   A        VDD       VDD  sg13_lv_pmos w=0.40u l=0.60u ng=1 m=1
XMDN2  delay     delay_b  VSS       VSS  sg13_lv_nmos w=0.72u l=0.40u ng=1 m=1
XMDP2  delay     delay_b  VDD       VDD  sg13_lv_pmos w=1.12u l=0.40u ng=1 m=1

* ---- guard gate -------------------------------------------------------------
XMGN1  stack_n1  A        VSS       VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMGN2  guard     delay    stack_n1  VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMGN3  stack_n2  A        VSS       VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMGN4  guard     delay    stack_n2  VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMGP1  stack_p1  A        VDD       VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMGP2  guard     delay    stack_p1  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMGP3  stack_p2  A        VDD       VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMGP4  guard     delay    stack_p2  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* ---- keeper -----------------------------------------------------------------
XMKN   guard     X        VSS       VSS  sg13_lv_nmos w=0.15u l=0.50u ng=1 m=1
XMKP   guard     X        VDD       VDD  sg13_lv_pmos w=0.15u l=0.50u ng=1 m=1

* ---- output -----------------------------------------------------------------
XMON   X         guard    VSS       VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMOP   X         guard    VDD       VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

.ends zr_filter_long_1
