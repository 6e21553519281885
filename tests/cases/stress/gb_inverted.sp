gate-bulk left out while the channel is inverted
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include cells.sp

* first device, a logic nmos: source and drain at 0.8 V, gate to 3.6 V at 1 ns, so 3.6 V
* gate to bulk only while the channel is formed
Vs1 s1 0 0.8
Vg1 g1 0 pwl(0 0.8 0.5n 0.8 1n 3.6 1.5n 3.6 2n 0.8)
Xfirst g1 s1 s1 0 nblock

* second device, off, 2.0 V gate to bulk throughout
Vx2 x2 0 2.0
Xsecond x2 x2 x2 0 nblock

.control
set num_threads=1
set filetype=ascii
tran 50p 4n
write gb_inverted.raw
.endc
.end
