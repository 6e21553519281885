v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {v2 and vff pull-up from a vout rise} 0 -760 0 0 0.4 0.4 {}
C {iopin.sym} -400 -320 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -290 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=VOUT}
C {iopin.sym} -400 -230 0 0 {name=p4 lab=V2}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=VFF}
C {ipin.sym} -400 -170 0 0 {name=p6 lab=PB}
C {ipin.sym} -400 -140 0 0 {name=p7 lab=NB}
C {ipin.sym} -400 -80 0 0 {name=p8 lab=V1}
C {ipin.sym} -400 -50 0 0 {name=p9 lab=NCAS}
C {ipin.sym} -400 -20 0 0 {name=p10 lab=VL}
T {level detector: lh follows vout and settles back to lb in about 1 us} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -240 0 0 {name=LC model=cap_cmim w=63.2e-6 l=63.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -270 0 0 {name=l1 lab=VOUT}
C {lab_pin.sym} 0 -210 0 0 {name=l2 lab=LH}
T {6 pF} -60 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 -240 0 0 {name=LQ w=0.5e-6 l=320e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -270 0 0 {name=l3 lab=LH}
C {lab_pin.sym} 260 -210 0 0 {name=l4 lab=LB}
T {170 kOhm: a climb back after a dip reads as no rise} 200 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -240 0 0 {name=LF l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -270 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 500 -240 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 540 -210 0 1 {name=l7 lab=LB}
C {lab_pin.sym} 540 -240 0 1 {name=l8 lab=VIN}
T {0.5 uA} 460 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -240 0 0 {name=LD l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -270 0 1 {name=l9 lab=LB}
C {lab_pin.sym} 760 -240 0 0 {name=l10 lab=LB}
C {lab_pin.sym} 800 -210 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 800 -240 0 1 {name=l12 lab=VSS}
T {replica of ls} 720 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -240 0 0 {name=LS l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -270 0 1 {name=l13 lab=LT}
C {lab_pin.sym} 1020 -240 0 0 {name=l14 lab=LH}
C {lab_pin.sym} 1060 -210 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1060 -240 0 1 {name=l16 lab=VSS}
T {x2.5 of ld, 1.3 uA at rest} 980 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -240 0 0 {name=LL l=2u w=1.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -270 0 1 {name=l17 lab=VIN}
C {lab_pin.sym} 1280 -240 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 1320 -210 0 1 {name=l19 lab=LE}
C {lab_pin.sym} 1320 -240 0 1 {name=l20 lab=VIN}
T {1.9 uA, 1.6 times ls: fires about 12 mV above the recent level at -40 C, over 5 sigma of mismatch} 1240 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -240 0 0 {name=LM l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -270 0 1 {name=l21 lab=VIN}
C {lab_pin.sym} 1540 -240 0 0 {name=l22 lab=LE}
C {lab_pin.sym} 1580 -210 0 1 {name=l23 lab=LE}
C {lab_pin.sym} 1580 -240 0 1 {name=l24 lab=VIN}
T {bounded gain onto v2 and vff} 0 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=LOL l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l25 lab=VIN}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=PB}
C {lab_pin.sym} 20 270 0 1 {name=l27 lab=LOS}
C {lab_pin.sym} 20 240 0 1 {name=l28 lab=VIN}
T {limits the drive to about 20 uA} -60 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 240 0 0 {name=LO l=0.5u w=18u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 210 0 1 {name=l29 lab=LOS}
C {lab_pin.sym} 240 240 0 0 {name=l30 lab=LE}
C {lab_pin.sym} 280 270 0 1 {name=l31 lab=LK}
C {lab_pin.sym} 280 240 0 1 {name=l32 lab=VIN}
T {x18 of lm} 200 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 240 0 0 {name=LG l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 210 0 1 {name=l33 lab=LG}
C {lab_pin.sym} 500 240 0 0 {name=l34 lab=LG}
C {lab_pin.sym} 540 270 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 540 240 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 240 0 0 {name=LN l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 210 0 1 {name=l37 lab=LP}
C {lab_pin.sym} 760 240 0 0 {name=l38 lab=LG}
C {lab_pin.sym} 800 270 0 1 {name=l39 lab=LW}
C {lab_pin.sym} 800 240 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 240 0 0 {name=LP l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 210 0 1 {name=l41 lab=LP}
C {lab_pin.sym} 1020 240 0 0 {name=l42 lab=NB}
C {lab_pin.sym} 1060 270 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1060 240 0 1 {name=l44 lab=VSS}
T {keeps lp near conduction} 980 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 240 0 0 {name=LR l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 210 0 1 {name=l45 lab=VIN}
C {lab_pin.sym} 1280 240 0 0 {name=l46 lab=LP}
C {lab_pin.sym} 1320 270 0 1 {name=l47 lab=LP}
C {lab_pin.sym} 1320 240 0 1 {name=l48 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 240 0 0 {name=LU l=0.5u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 210 0 1 {name=l49 lab=VIN}
C {lab_pin.sym} 1540 240 0 0 {name=l50 lab=LP}
C {lab_pin.sym} 1580 270 0 1 {name=l51 lab=V2}
C {lab_pin.sym} 1580 240 0 1 {name=l52 lab=VIN}
T {x8 of lr, up to 0.3 mA onto v2} 1500 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 240 0 0 {name=LV l=0.5u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 210 0 1 {name=l53 lab=VIN}
C {lab_pin.sym} 1800 240 0 0 {name=l54 lab=LP}
C {lab_pin.sym} 1840 270 0 1 {name=l55 lab=VFF}
C {lab_pin.sym} 1840 240 0 1 {name=l56 lab=VIN}
T {x4 onto vff: the feed-forward device sinks} 1760 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 480 0 0 {name=LW l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 450 0 1 {name=l57 lab=LW}
C {lab_pin.sym} 760 480 0 0 {name=l58 lab=V1}
C {lab_pin.sym} 800 510 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 800 480 0 1 {name=l60 lab=VSS}
T {off while stage 1 is wound down at start-up, so the pull-up cannot hold vout back} 720 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -480 0 0 {name=LT l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -510 0 1 {name=l61 lab=LE}
C {lab_pin.sym} 1020 -480 0 0 {name=l62 lab=NCAS}
C {lab_pin.sym} 1060 -450 0 1 {name=l63 lab=LT}
C {lab_pin.sym} 1060 -480 0 1 {name=l64 lab=VSS}
T {cascode: holds ls near ld's drain level, and keeps 3.6 V off ls when vout drops 1.2 V through lc} 980 -430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 480 0 0 {name=LK l=0.5u w=18u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 450 0 1 {name=l65 lab=LK}
C {lab_pin.sym} 1280 480 0 0 {name=l66 lab=VL}
C {lab_pin.sym} 1320 510 0 1 {name=l67 lab=LG}
C {lab_pin.sym} 1320 480 0 1 {name=l68 lab=VIN}
T {cascode on the floor rail vl: keeps lo within 3.3 V from gate to drain while le sits at 3.6 V} 1240 530 0 0 0.15 0.15 {}
T {estimated wire loads, from the drawn core} 0 800 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 980 0 0 {name=W1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 950 0 0 {name=l69 lab=LE}
C {lab_pin.sym} 0 1010 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 150 980 0 0 {name=W2 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 150 950 0 0 {name=l71 lab=LG}
C {lab_pin.sym} 150 1010 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 980 0 0 {name=W3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 300 950 0 0 {name=l73 lab=LP}
C {lab_pin.sym} 300 1010 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 450 980 0 0 {name=W4 model=cparasitic C=170f spiceprefix=X}
C {lab_pin.sym} 450 950 0 0 {name=l75 lab=LH}
C {lab_pin.sym} 450 1010 0 0 {name=l76 lab=VSS}
