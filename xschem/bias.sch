v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ibias mirror and bias lines} -200 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -320 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -290 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -400 -200 0 0 {name=p5 lab=NSD}
C {opin.sym} -400 -170 0 0 {name=p6 lab=NCAS}
C {opin.sym} -400 -140 0 0 {name=p7 lab=PB}
C {opin.sym} -400 -80 0 0 {name=p9 lab=BVI}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=NB0 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {pin diode at 2 uA, long for mirror accuracy} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=NB1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=VSS}
T {1:1 into the pmos line} 200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=NC0 l=10u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=NCAS}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=NCAS}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=VSS}
T {low w/l puts ncas one vdsat above the folding nodes} 720 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=NS0 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=NSD}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=NSD}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=RS0}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=VSS}
T {replica of half a folding sink at half current} 980 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1040 200 0 0 {name=RS0 w=1e-6 l=230e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 170 0 0 {name=l21 lab=RS0}
C {lab_pin.sym} 1040 230 0 0 {name=l22 lab=VSS}
T {60 kOhm, twice the sinks' degeneration} 1060 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -240 0 0 {name=PB0 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -270 0 1 {name=l23 lab=VIN}
C {lab_pin.sym} 240 -240 0 0 {name=l24 lab=PB}
C {lab_pin.sym} 280 -210 0 1 {name=l25 lab=PB}
C {lab_pin.sym} 280 -240 0 1 {name=l26 lab=VIN}
T {pmos line diode, 2 uA unit of 4u/4u} 200 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -240 0 0 {name=PB1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -270 0 1 {name=l39 lab=VIN}
C {lab_pin.sym} 1280 -240 0 0 {name=l40 lab=PB}
C {lab_pin.sym} 1320 -210 0 1 {name=l41 lab=NCAS}
C {lab_pin.sym} 1320 -240 0 1 {name=l42 lab=VIN}
T {1 uA} 1240 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -240 0 0 {name=PB2 l=4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -270 0 1 {name=l43 lab=VIN}
C {lab_pin.sym} 1540 -240 0 0 {name=l44 lab=PB}
C {lab_pin.sym} 1580 -210 0 1 {name=l45 lab=NSD}
C {lab_pin.sym} 1580 -240 0 1 {name=l46 lab=VIN}
T {2.5 uA} 1500 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 -240 0 0 {name=PB3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -270 0 1 {name=l47 lab=VIN}
C {lab_pin.sym} 1800 -240 0 0 {name=l48 lab=PB}
C {lab_pin.sym} 1840 -210 0 1 {name=l49 lab=BVI}
C {lab_pin.sym} 1840 -240 0 1 {name=l50 lab=VIN}
T {1 uA to the bias-valid detector} 1760 -190 0 0 0.15 0.15 {}
