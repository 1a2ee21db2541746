* long_stuck_low.sp : broken long filter whose output never leaves VSS

.subckt zr_filter_long_1 A X VDD VSS
Rin  A VSS 1meg
Rout X VSS 10
.ends zr_filter_long_1
