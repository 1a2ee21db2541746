* long_garbled.sp : a long filter with a device line that ngspice cannot read

.subckt zr_filter_long_1 A X VDD VSS
Rout X VSS
.ends zr_filter_long_1
