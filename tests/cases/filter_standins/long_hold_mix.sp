* long_hold_mix.sp : long filter output as a fixed mix of delay and of A
*
* X = 0.8 v(delay) + 0.25 v(A). Held high (delay at VDD, A at VSS) X sits 20%
* under VDD; held low (delay at VSS, A at VDD) it sits 25% over VSS.

.subckt zr_filter_long_1 A X VDD VSS
Rdelay delay VSS 1meg
Bout   X VSS V = 0.8*v(delay) + 0.25*v(A)
.ends zr_filter_long_1
