v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {push-pull output and pass-gate protection} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -320 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -290 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=V2}
C {ipin.sym} -400 -230 0 0 {name=p4 lab=VFF}
C {opin.sym} -400 -200 0 0 {name=p5 lab=VOUT}
C {ipin.sym} -400 -170 0 0 {name=p6 lab=PUB}
C {ipin.sym} -400 -140 0 0 {name=p7 lab=VL}
C {ipin.sym} -400 -110 0 0 {name=p8 lab=VF}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=PDN}
C {iopin.sym} -400 -50 0 0 {name=p10 lab=GB}
C {iopin.sym} -400 -20 0 0 {name=p11 lab=GA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -240 0 0 {name=MP l=0.5u w=3500u ng=350 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 -240 0 0 {name=l2 lab=V2}
C {lab_pin.sym} 20 -210 0 1 {name=l3 lab=VOUT}
C {lab_pin.sym} 20 -240 0 1 {name=l4 lab=VIN}
T {pass device, 3.5 mm: 20 mA at ss, 125 C and 1.6 V within 0.2 V of dropout} -60 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=FD l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l5 lab=VFF}
C {lab_pin.sym} -20 240 0 0 {name=l6 lab=VFF}
C {lab_pin.sym} 20 270 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l8 lab=VSS}
T {feed-forward diode, takes stage 2 and booster b current} -60 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 240 0 0 {name=FF l=0.5u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 210 0 1 {name=l9 lab=VOUT}
C {lab_pin.sym} 240 240 0 0 {name=l10 lab=VFF}
C {lab_pin.sym} 280 270 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 280 240 0 1 {name=l12 lab=VSS}
T {feed-forward nmos x3: standing current keeps the pass gm up at no load} 200 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -240 0 0 {name=PU l=0.5u w=1000u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -270 0 1 {name=l13 lab=VIN}
C {lab_pin.sym} 500 -240 0 0 {name=l14 lab=puh}
C {lab_pin.sym} 540 -210 0 1 {name=l15 lab=V2}
C {lab_pin.sym} 540 -240 0 1 {name=l16 lab=VIN}
T {holds the pass device off until enabled with a valid bias; 1 mm because at 0.5 to 0.8 V of vin it must lift v2 as fast as the ramp, against cp} 460 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 -480 0 0 {name=CU model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -510 0 0 {name=l33 lab=puh}
C {lab_pin.sym} 520 -450 0 0 {name=l34 lab=VSS}
T {4 pF keeps puh near ground while vin ramps below 0.7 V, where control's logic has not resolved and the hot pass device already leaks} 540 -480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 240 0 0 {name=CF model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 210 0 0 {name=l35 lab=VIN}
C {lab_pin.sym} 520 270 0 0 {name=l36 lab=VFF}
T {8 pF: a vin ramp drives cp's current into vout, so this feeds three times that current to the feed-forward nmos} 540 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -240 0 0 {name=PW l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -270 0 1 {name=l17 lab=VIN}
C {lab_pin.sym} 760 -240 0 0 {name=l18 lab=VL}
C {lab_pin.sym} 800 -210 0 1 {name=l19 lab=V2}
C {lab_pin.sym} 800 -240 0 1 {name=l20 lab=VIN}
T {always-on weak pull-up, about 0.1 uA; gate on vl keeps its oxide below 3 V} 720 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 240 0 0 {name=FC l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 210 0 1 {name=l21 lab=VF}
C {lab_pin.sym} 760 240 0 0 {name=l22 lab=VF}
C {lab_pin.sym} 800 270 0 1 {name=l23 lab=V2}
C {lab_pin.sym} 800 240 0 1 {name=l24 lab=VSS}
T {floor clamp: v2 stays within 3 V of vin} 720 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 260 -240 0 0 {name=CP1 model=cap_cmim w=63.2e-6 l=63.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 -270 0 0 {name=l25 lab=V2}
C {lab_pin.sym} 260 -210 0 0 {name=l26 lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 380 -240 0 0 {name=CP2 model=cap_cmim w=38.7e-6 l=38.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 380 -270 0 0 {name=l40 lab=V2}
C {lab_pin.sym} 380 -210 0 0 {name=l41 lab=VOUT}
T {12 pF local miller in two units (5,625 um2 at most a device): the inner tcfc loop needs it to hold 45 degrees at 1 mA and 100 pF} 280 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -240 0 0 {name=PG l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -270 0 1 {name=l50 lab=VIN}
C {lab_pin.sym} 1020 -240 0 0 {name=l51 lab=PUB}
C {lab_pin.sym} 1060 -210 0 1 {name=l52 lab=GB}
C {lab_pin.sym} 1060 -240 0 1 {name=l53 lab=VIN}
T {lifts booster b and c's gate while pu holds v2, or booster c would conduct from v2 into sb} 980 -190 0 0 0.15 0.15 {}
T {disabled state} 0 480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=HP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=lHPs lab=VIN}
C {lab_pin.sym} -20 600 0 0 {name=lHPg lab=PDN}
C {lab_pin.sym} 20 630 0 1 {name=lHPd lab=puh}
C {lab_pin.sym} 20 600 0 1 {name=lHPb lab=VIN}
T {releases pu once enabled} -60 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 600 0 0 {name=HN l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=lHNd lab=puh}
C {lab_pin.sym} 240 600 0 0 {name=lHNg lab=PDN}
C {lab_pin.sym} 280 630 0 1 {name=lHNs lab=VL}
C {lab_pin.sym} 280 600 0 1 {name=lHNb lab=VSS}
T {weak, so that ho can override it} 200 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 600 0 0 {name=HO l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=lHOs lab=VIN}
C {lab_pin.sym} 500 600 0 0 {name=lHOg lab=VF}
C {lab_pin.sym} 540 630 0 1 {name=lHOd lab=puh}
C {lab_pin.sym} 540 600 0 1 {name=lHOb lab=VIN}
T {turns pu off once vin - vf passes a threshold, near 2 V of vin; above it pm alone holds v2, so the chain can pull v2 down} 460 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=DR l=20u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=lDRs lab=VIN}
C {lab_pin.sym} -20 900 0 0 {name=lDRg lab=VL}
C {lab_pin.sym} 20 930 0 1 {name=lDRd lab=dr}
C {lab_pin.sym} 20 900 0 1 {name=lDRb lab=VIN}
T {gate on vl, so that it still conducts at 1.6 V and 125 C, where vin - vf is below a threshold} -60 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 900 0 0 {name=DN l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 870 0 1 {name=lDNd lab=dr}
C {lab_pin.sym} 240 900 0 0 {name=lDNg lab=PDN}
C {lab_pin.sym} 280 930 0 1 {name=lDNs lab=dref}
C {lab_pin.sym} 280 900 0 1 {name=lDNb lab=VSS}
T {an nmos switch: a pmos one would hold vin from gate to drain against dref while enabled} 200 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 900 0 0 {name=PM l=20u w=9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 870 0 1 {name=lPMs lab=VIN}
C {lab_pin.sym} 1280 900 0 0 {name=lPMg lab=VF}
C {lab_pin.sym} 1320 930 0 1 {name=lPMd lab=pm}
C {lab_pin.sym} 1320 900 0 1 {name=lPMb lab=VIN}
T {gate on vf, so its current changes little with vin, and the chain below clamps at a voltage set by that current; the only pull-up on v2 above about 2 V of vin while disabled} 1240 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 900 0 0 {name=PS l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 870 0 1 {name=lPSs lab=pm}
C {lab_pin.sym} 1540 900 0 0 {name=lPSg lab=PUB}
C {lab_pin.sym} 1580 930 0 1 {name=lPSd lab=V2}
C {lab_pin.sym} 1580 900 0 1 {name=lPSb lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 900 0 0 {name=DD l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 870 0 1 {name=lDDd lab=dref}
C {lab_pin.sym} 500 900 0 0 {name=lDDg lab=dref}
C {lab_pin.sym} 540 930 0 1 {name=lDDs lab=VSS}
C {lab_pin.sym} 540 900 0 1 {name=lDDb lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 520 1020 0 0 {name=CD model=cap_cmim w=22.4e-6 l=22.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 990 0 0 {name=lCDa lab=dref}
C {lab_pin.sym} 520 1050 0 0 {name=lCDb lab=VSS}
T {1 pF: pd turns on over about a microsecond, so vout is not dropped faster than the core's couplings to it follow} 540 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 900 0 0 {name=PD l=1u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 870 0 1 {name=lPDd lab=VOUT}
C {lab_pin.sym} 760 900 0 0 {name=lPDg lab=dref}
C {lab_pin.sym} 800 930 0 1 {name=lPDs lab=VSS}
C {lab_pin.sym} 800 900 0 1 {name=lPDb lab=VSS}
T {x100 of dd: holds vout low enough against the pass device's leakage at 125 C that v2, clamped above vout, stays below 3.3 V for booster a's sake} 720 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 900 0 0 {name=PK l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 870 0 1 {name=lPKd lab=GA}
C {lab_pin.sym} 1020 900 0 0 {name=lPKg lab=dref}
C {lab_pin.sym} 1060 930 0 1 {name=lPKs lab=VSS}
C {lab_pin.sym} 1060 900 0 1 {name=lPKb lab=VSS}
T {holds booster a off, since pm is too weak to beat its sink} 980 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1200 0 0 {name=C1 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 1 {name=lC1s lab=V2}
C {lab_pin.sym} 240 1200 0 0 {name=lC1g lab=c2}
C {lab_pin.sym} 280 1230 0 1 {name=lC1d lab=c2}
C {lab_pin.sym} 280 1200 0 1 {name=lC1b lab=V2}
T {own well} 200 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1200 0 0 {name=C2 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=lC2s lab=c2}
C {lab_pin.sym} 500 1200 0 0 {name=lC2g lab=c3}
C {lab_pin.sym} 540 1230 0 1 {name=lC2d lab=c3}
C {lab_pin.sym} 540 1200 0 1 {name=lC2b lab=c2}
T {own well} 460 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1200 0 0 {name=C3 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1170 0 1 {name=lC3d lab=c3}
C {lab_pin.sym} 760 1200 0 0 {name=lC3g lab=c3}
C {lab_pin.sym} 800 1230 0 1 {name=lC3s lab=c4}
C {lab_pin.sym} 800 1200 0 1 {name=lC3b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1200 0 0 {name=CZ l=0.6u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=lCZd lab=c4}
C {lab_pin.sym} 1020 1200 0 0 {name=lCZg lab=dref}
C {lab_pin.sym} 1060 1230 0 1 {name=lCZs lab=VOUT}
C {lab_pin.sym} 1060 1200 0 1 {name=lCZb lab=VSS}
T {gated by dref, which cd holds for about a microsecond after en rises, so the chain still catches v2 while vout starts from ground; in regulation it leaks nothing from v2} 980 1250 0 0 0.15 0.15 {}
T {v2 clamp: about 3.1 V at pm's current, so the pass device holds less than 3.3 V from gate to drain whatever the load pulls vout to} 720 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=W1 model=cparasitic C=300f spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l27 lab=VOUT}
C {lab_pin.sym} 1100 30 0 0 {name=l28 lab=VSS}
T {vout route} 1120 0 0 0 0.15 0.15 {}
