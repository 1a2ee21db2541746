* long_delay_120.sp : ideal long filter that rejects pulses up to 120 ps only
*
* Under the 125 ps floor of the rejection search, so filter_long must stop.

.subckt zr_filter_long_1 A X VDD VSS
Tline  A VSS delay VSS Z0=1k TD=120p
Rline  delay VSS 1k
Bguard guard VSS V = ((v(A) > v(VDD)/2 && v(delay) > v(VDD)/2) ||
+ (v(X) > v(VDD)/2 && (v(A) > v(VDD)/2 || v(delay) > v(VDD)/2))) ? v(VDD) : 0
Rout   guard X 10
.ends zr_filter_long_1
