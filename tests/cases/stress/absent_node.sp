gate-drain worst, with a device on a node that was never simulated
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include cells.sp

* first device, 3.4 V gate to drain at 1 ns
Vg1 G1 0 pwl(0 0 0.5n 0 1n 3.4 1.5n 0)
Xfirst G1 0 G1 0 nblock

* second device, 2.0 V gate to source at 3 ns
Vg2 g2 0 pwl(0 0 2.5n 0 3n 2.0 3.5n 0)
Xsecond g2 g2 0 0 nblock

* top-level device, 1.2 V gate to source
Vbias Bias 0 1.2
Vrail rail 0 1.0
XMtop rail Bias 0 0 sg13_hv_nmos w=2u l=0.45u
XMspare rail spare 0 0 sg13_hv_nmos w=1u l=0.45u

.end
