* delay_45.sp : ideal filter that rejects pulses up to 45 ps only
*
* Under the 50 ps floor of the rejection search, so filter_short must stop.

.subckt zr_filter_short_1 A X VDD VSS
Tline  A VSS delay VSS Z0=1k TD=45p
Rline  delay VSS 1k
Bguard guard VSS V = ((v(A) > v(VDD)/2 && v(delay) > v(VDD)/2) ||
+ (v(X) > v(VDD)/2 && (v(A) > v(VDD)/2 || v(delay) > v(VDD)/2))) ? v(VDD) : 0
Rout   guard X 10
.ends zr_filter_short_1
