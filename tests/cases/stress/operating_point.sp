operating point only
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include cells.sp

Vg1 g1 0 3.4
Xfirst g1 0 g1 0 nblock

.control
set num_threads=1
set filetype=ascii
op
write operating_point.raw
.endc
.end
