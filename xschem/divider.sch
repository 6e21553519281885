v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {feedback divider: twelve 20 kOhm rppd units of 2 x 154 um} 0 -420 0 0 0.4 0.4 {}
T {tap 5 gives 1.2 V and tap 6 gives 1.0 V from 0.5 V; fb is a gate, so the switches carry no dc current} 0 -380 0 0 0.2 0.2 {}
C {iopin.sym} -400 -320 0 0 {name=p1 lab=VOUT}
C {iopin.sym} -400 -290 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 -260 0 0 {name=p3 lab=FB}
C {ipin.sym} -400 -230 0 0 {name=p4 lab=SEL12}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=SEL10}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R12 w=2e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VOUT}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=T11}
C {sg13g2_pr/rppd.sym} 160 0 0 0 {name=R11 w=2e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -30 0 0 {name=l3 lab=T11}
C {lab_pin.sym} 160 30 0 0 {name=l4 lab=T10}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=R10 w=2e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=T10}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=T9}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=R9 w=2e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -30 0 0 {name=l7 lab=T9}
C {lab_pin.sym} 480 30 0 0 {name=l8 lab=T8}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R8 w=2e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l9 lab=T8}
C {lab_pin.sym} 640 30 0 0 {name=l10 lab=T7}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R7 w=2e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l11 lab=T7}
C {lab_pin.sym} 800 30 0 0 {name=l12 lab=T6}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R6 w=2e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l13 lab=T6}
C {lab_pin.sym} 960 30 0 0 {name=l14 lab=T5}
C {sg13g2_pr/rppd.sym} 1120 0 0 0 {name=R5 w=2e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -30 0 0 {name=l15 lab=T5}
C {lab_pin.sym} 1120 30 0 0 {name=l16 lab=T4}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=R4 w=2e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l17 lab=T4}
C {lab_pin.sym} 1280 30 0 0 {name=l18 lab=T3}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=R3 w=2e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l19 lab=T3}
C {lab_pin.sym} 1440 30 0 0 {name=l20 lab=T2}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R2 w=2e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l21 lab=T2}
C {lab_pin.sym} 1600 30 0 0 {name=l22 lab=T1}
C {sg13g2_pr/rppd.sym} 1760 0 0 0 {name=R1 w=2e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 -30 0 0 {name=l23 lab=T1}
C {lab_pin.sym} 1760 30 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 240 0 0 {name=S12 l=0.6u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 210 0 1 {name=l25 lab=T5}
C {lab_pin.sym} 1100 240 0 0 {name=l26 lab=SEL12}
C {lab_pin.sym} 1140 270 0 1 {name=l27 lab=FB}
C {lab_pin.sym} 1140 240 0 1 {name=l28 lab=VSS}
T {tap switch; wide so its resistance with the fb gate stays far above the loop's bandwidth; 0.6 um, since its gate can sit 3 V above fb while vout is still low} 1060 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 240 0 0 {name=S10 l=0.6u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l29 lab=T6}
C {lab_pin.sym} 940 240 0 0 {name=l30 lab=SEL10}
C {lab_pin.sym} 980 270 0 1 {name=l31 lab=FB}
C {lab_pin.sym} 980 240 0 1 {name=l32 lab=VSS}
