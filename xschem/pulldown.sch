v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {v2 pull-down from a falling vout} 0 -760 0 0 0.4 0.4 {}
C {iopin.sym} -400 -320 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -290 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=VOUT}
C {iopin.sym} -400 -230 0 0 {name=p4 lab=V2}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=PB}
C {ipin.sym} -400 -170 0 0 {name=p6 lab=NB}
T {sensor: common gate on a 4 pF coupling from vout} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -240 0 0 {name=UC model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -270 0 0 {name=l1 lab=VOUT}
C {lab_pin.sym} 0 -210 0 0 {name=l2 lab=US}
T {4 pF} -60 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -240 0 0 {name=US l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -270 0 1 {name=l3 lab=US}
C {lab_pin.sym} 240 -240 0 0 {name=l4 lab=NB}
C {lab_pin.sym} 280 -210 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 280 -240 0 1 {name=l6 lab=VSS}
T {2 uA bias of the sensor} 200 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -240 0 0 {name=UM l=0.6u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -270 0 1 {name=l7 lab=UD}
C {lab_pin.sym} 500 -240 0 0 {name=l8 lab=NB}
C {lab_pin.sym} 540 -210 0 1 {name=l9 lab=US}
C {lab_pin.sym} 540 -240 0 1 {name=l10 lab=VSS}
T {common gate: a vout fall pulls us down and its current up} 460 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -240 0 0 {name=UL l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -270 0 1 {name=l11 lab=VIN}
C {lab_pin.sym} 760 -240 0 0 {name=l12 lab=PB}
C {lab_pin.sym} 800 -210 0 1 {name=l13 lab=UD}
C {lab_pin.sym} 800 -240 0 1 {name=l14 lab=VIN}
T {dead zone: holds ud at vin until um passes about 1.5 times its rest current} 720 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -240 0 0 {name=UP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -270 0 1 {name=l15 lab=VIN}
C {lab_pin.sym} 1020 -240 0 0 {name=l16 lab=UD}
C {lab_pin.sym} 1060 -210 0 1 {name=l17 lab=UD}
C {lab_pin.sym} 1060 -240 0 1 {name=l18 lab=VIN}
T {small: ud moves in a few ns} 980 -190 0 0 0.15 0.15 {}
T {bounded gain onto v2} 0 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=UOL l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l19 lab=VIN}
C {lab_pin.sym} -20 240 0 0 {name=l20 lab=PB}
C {lab_pin.sym} 20 270 0 1 {name=l21 lab=UOS}
C {lab_pin.sym} 20 240 0 1 {name=l22 lab=VIN}
T {limits the drive to about 20 uA at any supply} -60 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 240 0 0 {name=UO l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 210 0 1 {name=l23 lab=UOS}
C {lab_pin.sym} 240 240 0 0 {name=l24 lab=UD}
C {lab_pin.sym} 280 270 0 1 {name=l25 lab=UG}
C {lab_pin.sym} 280 240 0 1 {name=l26 lab=VIN}
T {x6 of up} 200 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 240 0 0 {name=UGD l=0.6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 210 0 1 {name=l27 lab=UG}
C {lab_pin.sym} 500 240 0 0 {name=l28 lab=UG}
C {lab_pin.sym} 540 270 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 540 240 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 240 0 0 {name=UB l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 210 0 1 {name=l31 lab=VIN}
C {lab_pin.sym} 760 240 0 0 {name=l32 lab=PB}
C {lab_pin.sym} 800 270 0 1 {name=l33 lab=UG}
C {lab_pin.sym} 800 240 0 1 {name=l34 lab=VIN}
T {holds ug just below conduction} 720 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 240 0 0 {name=UN l=0.6u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 210 0 1 {name=l35 lab=V2}
C {lab_pin.sym} 1020 240 0 0 {name=l36 lab=UG}
C {lab_pin.sym} 1060 270 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1060 240 0 1 {name=l38 lab=VSS}
T {x20 of ugd, at most about 0.4 mA: stronger rang the loop during the step} 980 290 0 0 0.15 0.15 {}
T {estimated wire loads, from the drawn core} 0 560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 740 0 0 {name=W1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 710 0 0 {name=l39 lab=UD}
C {lab_pin.sym} 0 770 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 150 740 0 0 {name=W2 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 150 710 0 0 {name=l41 lab=UG}
C {lab_pin.sym} 150 770 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 740 0 0 {name=W3 model=cparasitic C=130f spiceprefix=X}
C {lab_pin.sym} 300 710 0 0 {name=l43 lab=US}
C {lab_pin.sym} 300 770 0 0 {name=l44 lab=VSS}
