devices shorter than their rated length, the worst one first
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt

* nmos at 0.5 um, 3.2 V gate to source at 1 ns: short, over 3.0 V
Vg1 g1 0 pwl(0 0 0.5n 0 1n 3.2 1.5n 0)
XM1 g1 g1 0 0 sg13_hv_nmos w=1u l=0.5u

* pmos at 0.45 um, 3.1 V gate to drain at 3 ns: short, over 3.0 V
Vd2 d2 0 pwl(0 0 2.5n 0 3n 3.1 3.5n 0)
XM2 d2 0 0 d2 sg13_hv_pmos w=1u l=0.45u

* nmos at 0.6 um, 3.4 V gate to source at 5 ns: rated
Vg3 g3 0 pwl(0 0 4.5n 0 5n 3.4 5.5n 0)
XM3 0 g3 0 0 sg13_hv_nmos w=1u l=0.6u

* pmos at 0.5 um, 3.3 V gate to source at 7 ns: rated
Vs4 s4 0 pwl(0 0 6.5n 0 7n 3.3 7.5n 0)
XM4 s4 0 s4 s4 sg13_hv_pmos w=1u l=0.5u

* nmos at 0.45 um, 2.9 V gate to source at 9 ns: short, within 3.0 V
Vg5 g5 0 pwl(0 0 8.5n 0 9n 2.9 9.5n 0)
XM5 0 g5 0 0 sg13_hv_nmos w=1u l=0.45u

.control
set num_threads=1
set filetype=ascii
tran 50p 10n
write short_first.raw
.endc
.end
