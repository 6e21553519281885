v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dropout hold on v1 and its detector} 0 -600 0 0 0.4 0.4 {}
C {iopin.sym} -400 -320 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -290 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=V1}
C {ipin.sym} -400 -230 0 0 {name=p4 lab=V2}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=VOUT}
C {ipin.sym} -400 -170 0 0 {name=p6 lab=PB}
C {ipin.sym} -400 -140 0 0 {name=p7 lab=NB}
C {ipin.sym} -400 -110 0 0 {name=p8 lab=VL}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=NCAS}
T {dropout detector} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -240 0 0 {name=DD l=2u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=DD}
C {lab_pin.sym} -20 -240 0 0 {name=l2 lab=VC}
C {lab_pin.sym} 20 -210 0 1 {name=l3 lab=V2}
C {lab_pin.sym} 20 -240 0 1 {name=l4 lab=VSS}
T {common gate on v2 at twenty times cd's width: conducts once v2 nears its floor, and nothing at the 0.45 V or more that v2 keeps in regulation} -60 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -240 0 0 {name=DE l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -270 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 240 -240 0 0 {name=l6 lab=DD}
C {lab_pin.sym} 280 -210 0 1 {name=l7 lab=DD}
C {lab_pin.sym} 280 -240 0 1 {name=l8 lab=VIN}
T {detector diode} 200 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -240 0 0 {name=DS l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -270 0 1 {name=l9 lab=DD}
C {lab_pin.sym} 500 -240 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 540 -210 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 540 -240 0 1 {name=l12 lab=VSS}
T {50 nA keeps de's gate a threshold below vin, so df never holds vin from gate to drain} 460 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -240 0 0 {name=DF l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -270 0 1 {name=l13 lab=VIN}
C {lab_pin.sym} 760 -240 0 0 {name=l14 lab=DD}
C {lab_pin.sym} 800 -210 0 1 {name=l15 lab=TN}
C {lab_pin.sym} 800 -240 0 1 {name=l16 lab=VIN}
T {1:1 into the tail diode} 720 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -240 0 0 {name=DZ l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -270 0 1 {name=l17 lab=TN}
C {lab_pin.sym} 1020 -240 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 1060 -210 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1060 -240 0 1 {name=l20 lab=VSS}
T {0.1 uA dead zone, twice ds, keeps the tail off in regulation} 980 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -240 0 0 {name=HD l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -270 0 1 {name=l21 lab=TN}
C {lab_pin.sym} 1280 -240 0 0 {name=l22 lab=TN}
C {lab_pin.sym} 1320 -210 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1320 -240 0 1 {name=l24 lab=VSS}
T {tail diode} 1240 -190 0 0 0.15 0.15 {}
T {hold level} 0 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=CR l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l25 lab=VIN}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=PB}
C {lab_pin.sym} 20 270 0 1 {name=l27 lab=VC}
C {lab_pin.sym} 20 240 0 1 {name=l28 lab=VIN}
T {0.25 uA} -60 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 240 0 0 {name=CD l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 210 0 1 {name=l29 lab=VC}
C {lab_pin.sym} 240 240 0 0 {name=l30 lab=VC}
C {lab_pin.sym} 280 270 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 280 240 0 1 {name=l32 lab=VSS}
T {four times nr's density puts vc about 0.13 V below vr: higher costs dropout at 20 mA, lower costs recovery} 200 290 0 0 0.15 0.15 {}
T {v1 hold} 0 540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=HA l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l33 lab=HX}
C {lab_pin.sym} -20 720 0 0 {name=l34 lab=V1}
C {lab_pin.sym} 20 750 0 1 {name=l35 lab=HS}
C {lab_pin.sym} 20 720 0 1 {name=l36 lab=VSS}
T {pair in weak inversion, wide so the tail keeps its headroom at 1.2 V} -60 770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 720 0 0 {name=HB l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 690 0 1 {name=l37 lab=HQ}
C {lab_pin.sym} 240 720 0 0 {name=l38 lab=VC}
C {lab_pin.sym} 280 750 0 1 {name=l39 lab=HS}
C {lab_pin.sym} 280 720 0 1 {name=l40 lab=VSS}
T {pair} 200 770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 720 0 0 {name=HT l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 690 0 1 {name=l41 lab=HS}
C {lab_pin.sym} 500 720 0 0 {name=l42 lab=TN}
C {lab_pin.sym} 540 750 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 540 720 0 1 {name=l44 lab=VSS}
T {tail, carries current only while the detector fires} 460 770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 720 0 0 {name=HX l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 690 0 1 {name=l45 lab=VIN}
C {lab_pin.sym} 760 720 0 0 {name=l46 lab=HX}
C {lab_pin.sym} 800 750 0 1 {name=l47 lab=HX}
C {lab_pin.sym} 800 720 0 1 {name=l48 lab=VIN}
T {ha's drain a diode drop below vin: v1 sits near 0 with vin at 3.6 V before enable} 720 770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 720 0 0 {name=HY l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 690 0 1 {name=l49 lab=HX}
C {lab_pin.sym} 1020 720 0 0 {name=l50 lab=NB}
C {lab_pin.sym} 1060 750 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1060 720 0 1 {name=l52 lab=VSS}
T {50 nA} 980 770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 720 0 0 {name=HQ l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 690 0 1 {name=l53 lab=VIN}
C {lab_pin.sym} 1280 720 0 0 {name=l54 lab=HQ}
C {lab_pin.sym} 1320 750 0 1 {name=l55 lab=HQ}
C {lab_pin.sym} 1320 720 0 1 {name=l56 lab=VIN}
T {mirror diode} 1240 770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 720 0 0 {name=HZ l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 690 0 1 {name=l57 lab=VIN}
C {lab_pin.sym} 1540 720 0 0 {name=l58 lab=PB}
C {lab_pin.sym} 1580 750 0 1 {name=l59 lab=HQ}
C {lab_pin.sym} 1580 720 0 1 {name=l60 lab=VIN}
T {0.25 uA dead zone: neither path reaches v1 below it, so hp sits at vsg = 0 in regulation} 1500 770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 720 0 0 {name=HP l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 690 0 1 {name=l61 lab=VIN}
C {lab_pin.sym} 1800 720 0 0 {name=l62 lab=HQ}
C {lab_pin.sym} 1840 750 0 1 {name=l63 lab=HM}
C {lab_pin.sym} 1840 720 0 1 {name=l64 lab=VIN}
T {x10 into v1} 1760 770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 720 0 0 {name=HK l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 690 0 1 {name=l65 lab=HM}
C {lab_pin.sym} 2060 720 0 0 {name=l66 lab=VL}
C {lab_pin.sym} 2100 750 0 1 {name=l67 lab=V1}
C {lab_pin.sym} 2100 720 0 1 {name=l68 lab=HM}
T {cascode in its own well, its gate on the floor rail vl: hm stays a threshold above vl, so hp never holds vin from gate to drain while v1 is near 0} 2020 770 0 0 0.15 0.15 {}
T {pass device vsd} 0 1020 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=SA l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l69 lab=VIN}
C {lab_pin.sym} -20 1200 0 0 {name=l70 lab=SG}
C {lab_pin.sym} 20 1230 0 1 {name=l71 lab=SG}
C {lab_pin.sym} 20 1200 0 1 {name=l72 lab=VIN}
T {diode in weak inversion} -60 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1200 0 0 {name=SS l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 1 {name=l73 lab=SG}
C {lab_pin.sym} 240 1200 0 0 {name=l74 lab=NB}
C {lab_pin.sym} 280 1230 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 280 1200 0 1 {name=l76 lab=VSS}
T {0.25 uA} 200 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1200 0 0 {name=SB l=1u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=l77 lab=VOUT}
C {lab_pin.sym} 500 1200 0 0 {name=l78 lab=SG}
C {lab_pin.sym} 540 1230 0 1 {name=l79 lab=SN}
C {lab_pin.sym} 540 1200 0 1 {name=l80 lab=VIN}
T {x3 of sa from vout: passes the dead zone once vin - vout falls to a few tens of mV, so at light load v2 waits near its regulating level} 460 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1200 0 0 {name=SN l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1170 0 1 {name=l81 lab=SN}
C {lab_pin.sym} 760 1200 0 0 {name=l82 lab=SN}
C {lab_pin.sym} 800 1230 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 800 1200 0 1 {name=l84 lab=VSS}
T {diode} 720 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1200 0 0 {name=SM l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l85 lab=SC}
C {lab_pin.sym} 1020 1200 0 0 {name=l86 lab=SN}
C {lab_pin.sym} 1060 1230 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1060 1200 0 1 {name=l88 lab=VSS}
T {1:1 into the hold mirror} 980 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1200 0 0 {name=SC l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 1 {name=l89 lab=HQ}
C {lab_pin.sym} 1280 1200 0 0 {name=l90 lab=NCAS}
C {lab_pin.sym} 1320 1230 0 1 {name=l91 lab=SC}
C {lab_pin.sym} 1320 1200 0 1 {name=l92 lab=VSS}
T {cascode on ncas: keeps vin off sm while hq sits at vin} 1240 1250 0 0 0.15 0.15 {}
