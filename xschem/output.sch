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
C {lab_pin.sym} 500 -240 0 0 {name=l14 lab=PUB}
C {lab_pin.sym} 540 -210 0 1 {name=l15 lab=V2}
C {lab_pin.sym} 540 -240 0 1 {name=l16 lab=VIN}
T {holds the pass device off until enabled with a valid bias; 1 mm because at 0.5 to 0.8 V of vin it must lift v2 as fast as the ramp, against cp} 460 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 -480 0 0 {name=CU model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -510 0 0 {name=l33 lab=PUB}
C {lab_pin.sym} 520 -450 0 0 {name=l34 lab=VSS}
T {4 pF keeps pub near ground while vin ramps below 0.7 V, where control's logic has not resolved and the hot pass device already leaks} 540 -480 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=PD l=0.6u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l29 lab=VOUT}
C {lab_pin.sym} 240 0 0 0 {name=l30 lab=PDN}
C {lab_pin.sym} 280 30 0 1 {name=l31 lab=vlb}
C {lab_pin.sym} 280 0 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=LF l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l42 lab=VIN}
C {lab_pin.sym} 500 0 0 0 {name=l43 lab=VF}
C {lab_pin.sym} 540 30 0 1 {name=l44 lab=vlb}
C {lab_pin.sym} 540 0 0 1 {name=l45 lab=VSS}
T {follower: vlb near vl, and it sources the divider's current, which vl itself cannot} 460 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=LK l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l46 lab=vlb}
C {lab_pin.sym} 760 0 0 0 {name=l47 lab=VF}
C {lab_pin.sym} 800 30 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 800 0 0 1 {name=l49 lab=VSS}
T {holds vlb at ground while vin is too low for the follower} 720 50 0 0 0.15 0.15 {}
T {while v2 is held high, pulls vout down to vlb, near vl and not ground, so the pass device holds less than 3 V from gate to drain} 200 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 240 0 0 {name=FC l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 210 0 1 {name=l21 lab=VF}
C {lab_pin.sym} 760 240 0 0 {name=l22 lab=VF}
C {lab_pin.sym} 800 270 0 1 {name=l23 lab=V2}
C {lab_pin.sym} 800 240 0 1 {name=l24 lab=VSS}
T {floor clamp: v2 stays within 3 V of vin} 720 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 260 -240 0 0 {name=CP1 model=cap_cmim w=63.2e-6 l=63.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 -270 0 0 {name=l25 lab=V2}
C {lab_pin.sym} 260 -210 0 0 {name=l26 lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 380 -240 0 0 {name=CP2 model=cap_cmim w=63.2e-6 l=63.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 380 -270 0 0 {name=l40 lab=V2}
C {lab_pin.sym} 380 -210 0 0 {name=l41 lab=VOUT}
T {12 pF local miller in two units (5,625 um2 at most a device): the inner tcfc loop needs it to hold 45 degrees at 1 mA and 100 pF} 280 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=W1 model=cparasitic C=300f spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l27 lab=VOUT}
C {lab_pin.sym} 1100 30 0 0 {name=l28 lab=VSS}
T {vout route} 1120 0 0 0 0.15 0.15 {}
