line that is not SPICE
.include cells.sp

Vg1 g1 0 3.4
Xfirst g1 0 g1 0 nblock
3 vdd 0 3.3
.end
