* zr_fill_dh_1 : double-height fill, written apart from the layout
*
* No devices. The cell carries the rails, the n-well and the ties of the
* double row: p+ ties on both VSS rails and an n+ tie on the middle VDD rail.

.subckt zr_fill_dh_1 VDD VSS
.ends zr_fill_dh_1
