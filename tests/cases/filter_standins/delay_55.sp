* delay_55.sp : ideal filter that rejects pulses up to 55 ps
*
* Just over the 50 ps floor of the rejection search.

.subckt zr_filter_short_1 A X VDD VSS
Tline  A VSS delay VSS Z0=1k TD=55p
Rline  delay VSS 1k
Bguard guard VSS V = ((v(A) > v(VDD)/2 && v(delay) > v(VDD)/2) ||
+ (v(X) > v(VDD)/2 && (v(A) > v(VDD)/2 || v(delay) > v(VDD)/2))) ? v(VDD) : 0
Rout   guard X 10
.ends zr_filter_short_1
