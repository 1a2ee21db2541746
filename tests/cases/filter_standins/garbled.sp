* garbled.sp : a cell with a device line that ngspice cannot read

.subckt zr_filter_short_1 A X VDD VSS
Rout X VSS
.ends zr_filter_short_1
