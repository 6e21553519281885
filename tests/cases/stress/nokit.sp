device from a kit that is not installed
Vg1 g1 0 3.4
Vd1 d1 0 1.0
XM1 d1 g1 0 0 nokit_nmos w=1u l=0.45u
.end
