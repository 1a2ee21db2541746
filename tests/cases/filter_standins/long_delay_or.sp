* long_delay_or.sp : ideal long filter, delayed copy rises early and falls late
*
* The delayed copy is the OR of A delayed by 400 ps and by 600 ps, so a
* high-going pulse is rejected up to 400 ps and stretched to w + 200 ps, and a
* low-going one is rejected up to 600 ps and shrunk to w - 200 ps.

.subckt zr_filter_long_1 A X VDD VSS
Tshort A VSS short VSS Z0=1k TD=400p
Rshort short VSS 1k
Tlong  A VSS long  VSS Z0=1k TD=600p
Rlong  long  VSS 1k
Bdelay delay VSS V = (v(short) > v(VDD)/2 || v(long) > v(VDD)/2) ? v(VDD) : 0
Bguard guard VSS V = ((v(A) > v(VDD)/2 && v(delay) > v(VDD)/2) ||
+ (v(X) > v(VDD)/2 && (v(A) > v(VDD)/2 || v(delay) > v(VDD)/2))) ? v(VDD) : 0
Rout   guard X 10
.ends zr_filter_long_1
