v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hot standing current on vout} 0 -760 0 0 0.4 0.4 {}
C {iopin.sym} -400 -320 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -290 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=VREF}
C {iopin.sym} -400 -230 0 0 {name=p4 lab=VOUT}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=PB}
C {sg13g2_pr/rppd.sym} 0 -240 0 0 {name=TG w=0.5e-6 l=96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -270 0 0 {name=l1 lab=VREF}
C {lab_pin.sym} 0 -210 0 0 {name=l2 lab=TG}
T {100 kOhm and 1 pF keep vout off vref} -60 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 260 -240 0 0 {name=TC model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 -270 0 0 {name=l3 lab=TG}
C {lab_pin.sym} 260 -210 0 0 {name=l4 lab=VSS}
T {1 pF} 200 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -240 0 0 {name=TS l=0.6u w=2000u ng=200 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -270 0 1 {name=l5 lab=VOUT}
C {lab_pin.sym} 500 -240 0 0 {name=l6 lab=TG}
C {lab_pin.sym} 540 -210 0 1 {name=l7 lab=TSS}
C {lab_pin.sym} 540 -240 0 1 {name=l8 lab=VSS}
T {weak inversion at 0.5 V: 11 uA at 27 C, 31 uA at ss and 125 C, more pass current where the step is worst} 460 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -240 0 0 {name=TRP l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -270 0 1 {name=l9 lab=VIN}
C {lab_pin.sym} 760 -240 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 800 -210 0 1 {name=l11 lab=TR}
C {lab_pin.sym} 800 -240 0 1 {name=l12 lab=VIN}
T {1 uA} 720 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -240 0 0 {name=TR l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -270 0 1 {name=l13 lab=TR}
C {lab_pin.sym} 1020 -240 0 0 {name=l14 lab=TR}
C {lab_pin.sym} 1060 -210 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1060 -240 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -240 0 0 {name=TL l=1u w=600u ng=60 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -270 0 1 {name=l17 lab=TSS}
C {lab_pin.sym} 1280 -240 0 0 {name=l18 lab=TR}
C {lab_pin.sym} 1320 -210 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1320 -240 0 1 {name=l20 lab=VSS}
T {caps ts near 60 uA at ff and 125 C} 1240 -190 0 0 0.15 0.15 {}
