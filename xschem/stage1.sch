v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {error amplifier: pmos-input folded cascode} 0 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -320 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -290 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=VREF}
C {ipin.sym} -400 -230 0 0 {name=p4 lab=FB}
C {opin.sym} -400 -200 0 0 {name=p5 lab=V1}
C {ipin.sym} -400 -170 0 0 {name=p6 lab=PB}
C {ipin.sym} -400 -110 0 0 {name=p8 lab=NCAS}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=NSD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -240 0 0 {name=PT l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -270 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} 880 -240 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 920 -210 0 1 {name=l3 lab=CS}
C {lab_pin.sym} 920 -240 0 1 {name=l4 lab=VIN}
T {tail 4 uA, two line units} 840 -190 0 0 0.15 0.15 {}
T {input pair: four 10u/2u units a side, 80 um2 for about 1.7 mV sigma at vout; weak inversion, n-well on cs for headroom at slow_cold; drawn abba/baab} 0 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=P1A l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=CS}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=FB}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=DL}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=CS}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=P2A l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l9 lab=CS}
C {lab_pin.sym} 240 0 0 0 {name=l10 lab=VREF}
C {lab_pin.sym} 280 30 0 1 {name=l11 lab=DR}
C {lab_pin.sym} 280 0 0 1 {name=l12 lab=CS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=P2B l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l13 lab=CS}
C {lab_pin.sym} 500 0 0 0 {name=l14 lab=VREF}
C {lab_pin.sym} 540 30 0 1 {name=l15 lab=DR}
C {lab_pin.sym} 540 0 0 1 {name=l16 lab=CS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=P1B l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l17 lab=CS}
C {lab_pin.sym} 760 0 0 0 {name=l18 lab=FB}
C {lab_pin.sym} 800 30 0 1 {name=l19 lab=DL}
C {lab_pin.sym} 800 0 0 1 {name=l20 lab=CS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=P2C l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l21 lab=CS}
C {lab_pin.sym} 1020 0 0 0 {name=l22 lab=VREF}
C {lab_pin.sym} 1060 30 0 1 {name=l23 lab=DR}
C {lab_pin.sym} 1060 0 0 1 {name=l24 lab=CS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=P1C l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l25 lab=CS}
C {lab_pin.sym} 1280 0 0 0 {name=l26 lab=FB}
C {lab_pin.sym} 1320 30 0 1 {name=l27 lab=DL}
C {lab_pin.sym} 1320 0 0 1 {name=l28 lab=CS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=P1D l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l29 lab=CS}
C {lab_pin.sym} 1540 0 0 0 {name=l30 lab=FB}
C {lab_pin.sym} 1580 30 0 1 {name=l31 lab=DL}
C {lab_pin.sym} 1580 0 0 1 {name=l32 lab=CS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 0 0 0 {name=P2D l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l33 lab=CS}
C {lab_pin.sym} 1800 0 0 0 {name=l34 lab=VREF}
C {lab_pin.sym} 1840 30 0 1 {name=l35 lab=DR}
C {lab_pin.sym} 1840 0 0 1 {name=l36 lab=CS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -240 0 0 {name=PL1 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -270 0 1 {name=l37 lab=QL}
C {lab_pin.sym} 2180 -240 0 0 {name=l38 lab=AL}
C {lab_pin.sym} 2220 -210 0 1 {name=l39 lab=AL}
C {lab_pin.sym} 2220 -240 0 1 {name=l40 lab=VIN}
T {load mirror 3 uA, long and degenerated for low offset, wide for 1.6 V headroom; no pmos cascodes, which left too little headroom at slow_cold and 1.6 V} 2140 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 -240 0 0 {name=PL2 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -270 0 1 {name=l41 lab=QR}
C {lab_pin.sym} 2440 -240 0 0 {name=l42 lab=AL}
C {lab_pin.sym} 2480 -210 0 1 {name=l43 lab=V1}
C {lab_pin.sym} 2480 -240 0 1 {name=l44 lab=VIN}
C {sg13g2_pr/rppd.sym} 2200 -460 0 0 {name=RPL w=2e-6 l=230e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -490 0 0 {name=l45 lab=VIN}
C {lab_pin.sym} 2200 -430 0 0 {name=l46 lab=QL}
T {30 kOhm, 0.09 V of degeneration: more leaves the mirror no headroom at slow_cold and 1.6 V} 2220 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2460 -460 0 0 {name=RPR w=2e-6 l=230e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2460 -490 0 0 {name=l47 lab=VIN}
C {lab_pin.sym} 2460 -430 0 0 {name=l48 lab=QR}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 240 0 0 {name=NC1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 210 0 1 {name=l57 lab=AL}
C {lab_pin.sym} 2180 240 0 0 {name=l58 lab=NCAS}
C {lab_pin.sym} 2220 270 0 1 {name=l59 lab=DL}
C {lab_pin.sym} 2220 240 0 1 {name=l60 lab=VSS}
T {folding cascodes 3 uA} 2140 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 240 0 0 {name=NC2 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 210 0 1 {name=l61 lab=V1}
C {lab_pin.sym} 2440 240 0 0 {name=l62 lab=NCAS}
C {lab_pin.sym} 2480 270 0 1 {name=l63 lab=DR}
C {lab_pin.sym} 2480 240 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 480 0 0 {name=NS1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 450 0 1 {name=l65 lab=DL}
C {lab_pin.sym} 2180 480 0 0 {name=l66 lab=NSD}
C {lab_pin.sym} 2220 510 0 1 {name=l67 lab=SL}
C {lab_pin.sym} 2220 480 0 1 {name=l68 lab=VSS}
T {folding sinks 5 uA, twice the replica in bias} 2140 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 480 0 0 {name=NS2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 450 0 1 {name=l69 lab=DR}
C {lab_pin.sym} 2440 480 0 0 {name=l70 lab=NSD}
C {lab_pin.sym} 2480 510 0 1 {name=l71 lab=SR}
C {lab_pin.sym} 2480 480 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/rppd.sym} 2200 700 0 0 {name=RSL w=2e-6 l=230e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 670 0 0 {name=l73 lab=SL}
C {lab_pin.sym} 2200 730 0 0 {name=l74 lab=VSS}
T {30 kOhm, 0.15 V of degeneration cuts the sinks' share of offset} 2220 700 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2460 700 0 0 {name=RSR w=2e-6 l=230e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2460 670 0 0 {name=l75 lab=SR}
C {lab_pin.sym} 2460 730 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2800 0 0 0 {name=W1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l77 lab=V1}
C {lab_pin.sym} 2800 30 0 0 {name=l78 lab=VSS}
T {v1 route to stage 2 and cm} 2820 0 0 0 0.15 0.15 {}
T {supply-slope cancel: takes out of v1 what ca feeds in while vin ramps} 0 1100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1250 0 0 {name=CL model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1220 0 0 {name=l79 lab=VIN}
C {lab_pin.sym} 0 1280 0 0 {name=l80 lab=KL}
T {4 pF, equal to ca: its ramp current into dl comes back out of v1 through the mirror} -60 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1250 0 0 {name=CK l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1220 0 1 {name=l81 lab=KL}
C {lab_pin.sym} 240 1250 0 0 {name=l82 lab=NCAS}
C {lab_pin.sym} 280 1280 0 1 {name=l83 lab=DL}
C {lab_pin.sym} 280 1250 0 1 {name=l84 lab=VSS}
T {a switch while dl sits below ncas; cut off when stage 1 saturates disabled, so dl is not lifted} 200 1300 0 0 0.15 0.15 {}
