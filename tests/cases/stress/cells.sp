.subckt ncell Gate Drain Source
* the device drain sits on an internal node behind a 0 V source
Vtie Drain_Int Drain 0
XM1 Drain_Int Gate Source 0 sg13_hv_nmos w = 1u l=0.45u ; thick-oxide nmos
.ends ncell

.subckt pcell gate drain source
Vtie drain_int drain 0
XM1 drain_int gate source source sg13_hv_pmos
+ w=1u
+ l=0.4u $ bulk tied to source
.ends pcell

.subckt nblock gate drain source vss
X1 gate drain source ncell
XR1 drain vss vss rppd w=0.5e-6 l=2e-6
.ends

.subckt pblock gate drain source vss
X1 gate drain source pcell
.ends
