gate-source worst, on the second device
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.INCLUDE "cells.sp"

* first device, 2.0 V gate to drain at 1 ns
Vg1 g1 0 pwl(0 0 0.5n 0 1n 2.0 1.5n 0)
Xfirst g1 0 g1 0 nblock

* second device, pmos at -3.4 V gate to source at 3 ns
Vs2 S2 0 pwl(0 0 2.5n 0 3n 3.4 3.5n 0)
Xsecond 0 0 S2 0 pblock

* top-level device, 1.2 V gate to source
Vbias bias 0 1.2
Vrail rail 0 1.0
XMtop rail bias 0 0 sg13_hv_nmos w=2u l=0.45u

.control
set num_threads=1
set filetype=ascii
tran 50p 4n
write gs_second.raw
.endc
.end
