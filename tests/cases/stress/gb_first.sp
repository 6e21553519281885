gate-bulk worst, on the first device
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include cells.sp

* first device, 3.6 V gate to bulk at 1 ns, drain and source with the gate
Vg1 g1 0 pwl(0 0 0.5n 0 1n 3.6 1.5n 0)
Xfirst g1 g1 g1 0 nblock

* second device, 2.5 V gate to source and gate to drain at 3 ns
Vg2 g2 0 pwl(0 0 2.5n 0 3n 2.5 3.5n 0)
Xsecond g2 0 0 0 nblock

.control
set num_threads=1
set filetype=ascii
tran 50p 4n
write gb_first.raw
.endc
.end
