device without a length
Vg1 g1 0 3.4
XM1 0 g1 0 0 sg13_hv_nmos w=1u
.end
