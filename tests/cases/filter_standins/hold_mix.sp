* hold_mix.sp : output as a fixed mix of the inner net delay and of A
*
* X = 0.9 v(delay) + 0.3 v(A). Held high (delay at VDD, A at VSS) X sits 10%
* under VDD; held low (delay at VSS, A at VDD) it sits 30% over VSS.

.subckt zr_filter_short_1 A X VDD VSS
Rdelay delay VSS 1meg
Bout   X VSS V = 0.9*v(delay) + 0.3*v(A)
.ends zr_filter_short_1
