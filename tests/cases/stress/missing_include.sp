include of a file that does not exist
.include no_such_cells.sp

Vg1 g1 0 3.4
Xfirst g1 0 g1 0 nblock
.end
