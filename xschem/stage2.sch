v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {second stage, drives and boosters} 0 -760 0 0 0.4 0.4 {}
C {iopin.sym} -400 -320 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -290 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=V1}
C {opin.sym} -400 -230 0 0 {name=p4 lab=V2}
C {opin.sym} -400 -200 0 0 {name=p5 lab=VFF}
C {iopin.sym} -400 -170 0 0 {name=p6 lab=SA}
C {iopin.sym} -400 -140 0 0 {name=p7 lab=SB}
C {iopin.sym} -400 -110 0 0 {name=p8 lab=GA}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=GB}
C {ipin.sym} -400 -50 0 0 {name=p10 lab=PB}
C {ipin.sym} -400 -20 0 0 {name=p11 lab=NB}
C {ipin.sym} -400 10 0 0 {name=p12 lab=VOUT}
T {gain path} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -240 0 0 {name=P2D l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 -240 0 0 {name=l2 lab=X2}
C {lab_pin.sym} 20 -210 0 1 {name=l3 lab=X2}
C {lab_pin.sym} 20 -240 0 1 {name=l4 lab=VIN}
T {mirror diode 2 uA} -60 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=N2X l=8u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l107 lab=X2}
C {lab_pin.sym} -20 0 0 0 {name=l108 lab=NB}
C {lab_pin.sym} 20 30 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l110 lab=VSS}
T {0.3 uA keeps x2 a diode drop below vin while the pair is off, so n2a never holds vin from gate to drain} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -240 0 0 {name=P2V l=2u w=40u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -270 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 240 -240 0 0 {name=l6 lab=X2}
C {lab_pin.sym} 280 -210 0 1 {name=l7 lab=V2}
C {lab_pin.sym} 280 -240 0 1 {name=l8 lab=VIN}
T {x10, balances booster a's 20 uA} 200 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -240 0 0 {name=P2F l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -270 0 1 {name=l9 lab=VIN}
C {lab_pin.sym} 500 -240 0 0 {name=l10 lab=X2}
C {lab_pin.sym} 540 -210 0 1 {name=l11 lab=VFF}
C {lab_pin.sym} 540 -240 0 1 {name=l12 lab=VIN}
T {x0.5 into the feed-forward diode} 460 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -240 0 0 {name=PR l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -270 0 1 {name=l13 lab=VIN}
C {lab_pin.sym} 760 -240 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 800 -210 0 1 {name=l15 lab=VR}
C {lab_pin.sym} 800 -240 0 1 {name=l16 lab=VIN}
T {2 uA into the level replica} 720 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=N2T l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l17 lab=T2}
C {lab_pin.sym} -20 240 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 20 270 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l20 lab=VSS}
T {tail 4 uA} -60 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 240 0 0 {name=N2A l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 210 0 1 {name=l21 lab=X2}
C {lab_pin.sym} 240 240 0 0 {name=l22 lab=V1}
C {lab_pin.sym} 280 270 0 1 {name=l23 lab=T2}
C {lab_pin.sym} 280 240 0 1 {name=l24 lab=VSS}
T {pair against the replica level vr, so v1 sits near vr at every corner} 200 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 240 0 0 {name=N2B l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 210 0 1 {name=l25 lab=VIN}
C {lab_pin.sym} 500 240 0 0 {name=l26 lab=VR}
C {lab_pin.sym} 540 270 0 1 {name=l27 lab=T2}
C {lab_pin.sym} 540 240 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 240 0 0 {name=NR l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 210 0 1 {name=l29 lab=VR}
C {lab_pin.sym} 760 240 0 0 {name=l30 lab=VR}
C {lab_pin.sym} 800 270 0 1 {name=l31 lab=RR}
C {lab_pin.sym} 800 240 0 1 {name=l32 lab=VSS}
T {replica of the pair device} 720 290 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 780 500 0 0 {name=RR w=1e-6 l=288e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 470 0 0 {name=l33 lab=RR}
C {lab_pin.sym} 780 530 0 0 {name=l34 lab=VSS}
T {75 kOhm lifts vr 0.15 V, which keeps v1 above stage 1's floor at ff and 125 C} 800 500 0 0 0.15 0.15 {}
T {booster a and its drive} 1040 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -240 0 0 {name=DAD l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -270 0 1 {name=l35 lab=VIN}
C {lab_pin.sym} 1020 -240 0 0 {name=l36 lab=PGA}
C {lab_pin.sym} 1060 -210 0 1 {name=l37 lab=PGA}
C {lab_pin.sym} 1060 -240 0 1 {name=l38 lab=VIN}
T {0.3 uA diode in weak inversion: with ca it holds a v1 step on pga for about 0.4 us} 980 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -240 0 0 {name=DAP l=1u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -270 0 1 {name=l39 lab=VIN}
C {lab_pin.sym} 1280 -240 0 0 {name=l40 lab=PGA}
C {lab_pin.sym} 1320 -210 0 1 {name=l41 lab=GA}
C {lab_pin.sym} 1320 -240 0 1 {name=l42 lab=VIN}
T {x10, 3 uA standing in weak inversion: a 100 mV drop of v1 multiplies it about 15 times} 1240 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CA model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l43 lab=V1}
C {lab_pin.sym} 1040 30 0 0 {name=l44 lab=PGA}
T {4 pF, large against the 0.4 pF of the drive gates} 1060 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 240 0 0 {name=DAS l=8u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 210 0 1 {name=l45 lab=PGA}
C {lab_pin.sym} 1020 240 0 0 {name=l46 lab=NB}
C {lab_pin.sym} 1060 270 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1060 240 0 1 {name=l48 lab=VSS}
T {0.3 uA} 980 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 240 0 0 {name=DAL l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 210 0 1 {name=l49 lab=GA}
C {lab_pin.sym} 1280 240 0 0 {name=l50 lab=GA}
C {lab_pin.sym} 1320 270 0 1 {name=l51 lab=RA}
C {lab_pin.sym} 1320 240 0 1 {name=l52 lab=VSS}
T {booster replica at 1/50 width and 3 uA: sets ga so that booster a carries its sink's current with sa near 0.15 V} 1240 290 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1300 500 0 0 {name=RA w=1e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 470 0 0 {name=l53 lab=RA}
C {lab_pin.sym} 1300 530 0 0 {name=l54 lab=VSS}
T {20 kOhm: more raises the drive's small-signal gain and costs inner-loop margin} 1320 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 240 0 0 {name=BA l=0.6u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 210 0 1 {name=l55 lab=V2}
C {lab_pin.sym} 1540 240 0 0 {name=l56 lab=GA}
C {lab_pin.sym} 1580 270 0 1 {name=l57 lab=SA}
C {lab_pin.sym} 1580 240 0 1 {name=l58 lab=VSS}
T {booster a, also the tcfc buffer: weak inversion at 20 uA, mA at its peak; 0.6 um since a release takes v2 to vin} 1500 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 240 0 0 {name=NSA l=4u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 210 0 1 {name=l59 lab=SA}
C {lab_pin.sym} 1800 240 0 0 {name=l60 lab=NB}
C {lab_pin.sym} 1840 270 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1840 240 0 1 {name=l62 lab=VSS}
T {sa sink 20 uA sets gmt and the boost's recovery} 1760 290 0 0 0.15 0.15 {}
T {boosters b and c and their drive} 2080 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -240 0 0 {name=PSB l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -270 0 1 {name=l63 lab=VIN}
C {lab_pin.sym} 1540 -240 0 0 {name=l64 lab=PB}
C {lab_pin.sym} 1580 -210 0 1 {name=l65 lab=SB}
C {lab_pin.sym} 1580 -240 0 1 {name=l66 lab=VIN}
T {sb source 10 uA, shared by boosters b and c} 1500 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 -240 0 0 {name=DBS l=4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -270 0 1 {name=l67 lab=VIN}
C {lab_pin.sym} 1800 -240 0 0 {name=l68 lab=PB}
C {lab_pin.sym} 1840 -210 0 1 {name=l69 lab=NGB}
C {lab_pin.sym} 1840 -240 0 1 {name=l70 lab=VIN}
T {0.3 uA} 1760 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -240 0 0 {name=DBL l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -270 0 1 {name=l71 lab=RB}
C {lab_pin.sym} 2060 -240 0 0 {name=l72 lab=GB}
C {lab_pin.sym} 2100 -210 0 1 {name=l73 lab=GB}
C {lab_pin.sym} 2100 -240 0 1 {name=l74 lab=VIN}
T {booster replica: sets gb, so sb sits near vin - 0.15 V} 2020 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2080 -480 0 0 {name=RB w=1e-6 l=192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 -510 0 0 {name=l75 lab=VIN}
C {lab_pin.sym} 2080 -450 0 0 {name=l76 lab=RB}
T {50 kOhm stands in for the source's drain voltage} 2100 -480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 -240 0 0 {name=BB l=0.5u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 -270 0 1 {name=l77 lab=SB}
C {lab_pin.sym} 2320 -240 0 0 {name=l78 lab=GB}
C {lab_pin.sym} 2360 -210 0 1 {name=l79 lab=VFF}
C {lab_pin.sym} 2360 -240 0 1 {name=l80 lab=VIN}
T {booster b: pushes vff so the feed-forward nmos sinks a release} 2280 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -240 0 0 {name=BC l=0.5u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -270 0 1 {name=l81 lab=SB}
C {lab_pin.sym} 2580 -240 0 0 {name=l82 lab=GB}
C {lab_pin.sym} 2620 -210 0 1 {name=l83 lab=V2}
C {lab_pin.sym} 2620 -240 0 1 {name=l84 lab=VIN}
T {booster c: pulls v2 up on a release, stage 2 alone gives 20 uA} 2540 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2080 0 0 0 {name=CB model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 -30 0 0 {name=l85 lab=V1}
C {lab_pin.sym} 2080 30 0 0 {name=l86 lab=NGB}
T {1 pF couples v1 steps onto the drive gate} 2100 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 240 0 0 {name=DBD l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 210 0 1 {name=l87 lab=NGB}
C {lab_pin.sym} 2060 240 0 0 {name=l88 lab=NGB}
C {lab_pin.sym} 2100 270 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 2100 240 0 1 {name=l90 lab=VSS}
T {0.3 uA diode} 2020 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 240 0 0 {name=DBN l=4u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 210 0 1 {name=l91 lab=GB}
C {lab_pin.sym} 2320 240 0 0 {name=l92 lab=NGB}
C {lab_pin.sym} 2360 270 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 2360 240 0 1 {name=l94 lab=VSS}
T {x10, 3 uA standing; a v1 rise multiplies it} 2280 290 0 0 0.15 0.15 {}
T {estimated wire loads} 2900 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2900 -240 0 0 {name=W1 model=cparasitic C=200f spiceprefix=X}
C {lab_pin.sym} 2900 -270 0 0 {name=l95 lab=V2}
C {lab_pin.sym} 2900 -210 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3050 -240 0 0 {name=W2 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 3050 -270 0 0 {name=l97 lab=SA}
C {lab_pin.sym} 3050 -210 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3200 -240 0 0 {name=W3 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 3200 -270 0 0 {name=l99 lab=SB}
C {lab_pin.sym} 3200 -210 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2900 0 0 0 {name=W4 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 0 {name=l101 lab=GA}
C {lab_pin.sym} 2900 30 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3050 0 0 0 {name=W5 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 3050 -30 0 0 {name=l103 lab=GB}
C {lab_pin.sym} 3050 30 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3200 0 0 0 {name=W6 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 0 {name=l105 lab=VFF}
C {lab_pin.sym} 3200 30 0 0 {name=l106 lab=VSS}
T {release path: off at rest; a vout rise above a dead zone pulls v2 and vff up in proportion} 0 640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=RF l=4u w=6u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l201 lab=VIN}
C {lab_pin.sym} -20 800 0 0 {name=l202 lab=PB}
C {lab_pin.sym} 20 830 0 1 {name=l203 lab=G4}
C {lab_pin.sym} 20 800 0 1 {name=l204 lab=VIN}
T {six 1u/4u units, 3 uA into the sense diode: a 10 us supply ramp then lifts g4 only a few mV} -60 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 800 0 0 {name=RD l=2u w=12u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l205 lab=G4}
C {lab_pin.sym} 240 800 0 0 {name=l206 lab=G4}
C {lab_pin.sym} 280 830 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 280 800 0 1 {name=l208 lab=VSS}
T {sense diode, six 2u/2u units: long, so its mirror keeps ratio at 3.6 V} 200 850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 800 0 0 {name=RC model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l209 lab=VOUT}
C {lab_pin.sym} 520 830 0 0 {name=l210 lab=G4}
T {3 pF couples a vout rise onto g4, 0.3 pF of gates below it} 540 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 800 0 0 {name=RS l=2u w=24u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l211 lab=D4}
C {lab_pin.sym} 760 800 0 0 {name=l212 lab=G4}
C {lab_pin.sym} 800 830 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 800 800 0 1 {name=l214 lab=VSS}
T {12 units, x2 of the diode, 6 uA at rest} 720 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 800 0 0 {name=RL l=4u w=18u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l215 lab=VIN}
C {lab_pin.sym} 1020 800 0 0 {name=l216 lab=PB}
C {lab_pin.sym} 1060 830 0 1 {name=l217 lab=D4}
C {lab_pin.sym} 1060 800 0 1 {name=l218 lab=VIN}
T {18 units, x3 of rf, 9 uA: d4 stays at vin until rs passes 1.5 times its rest current, which holds past 3 sigma of mismatch} 980 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 800 0 0 {name=RM l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l219 lab=VIN}
C {lab_pin.sym} 1280 800 0 0 {name=l220 lab=D4}
C {lab_pin.sym} 1320 830 0 1 {name=l221 lab=D4}
C {lab_pin.sym} 1320 800 0 1 {name=l222 lab=VIN}
T {mirror input: takes the sink's excess, so the pull-up is proportional and d4 stays a vsg below vin} 1240 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 800 0 0 {name=RU l=0.5u w=80u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 770 0 1 {name=l235 lab=VIN}
C {lab_pin.sym} 2320 800 0 0 {name=l236 lab=D4}
C {lab_pin.sym} 2360 830 0 1 {name=l237 lab=V2}
C {lab_pin.sym} 2360 800 0 1 {name=l238 lab=VIN}
T {x40 of rm: pulls v2 up, pass device off} 2280 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 800 0 0 {name=RV l=0.5u w=40u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 770 0 1 {name=l239 lab=VIN}
C {lab_pin.sym} 2580 800 0 0 {name=l240 lab=D4}
C {lab_pin.sym} 2620 830 0 1 {name=l241 lab=VFF}
C {lab_pin.sym} 2620 800 0 1 {name=l242 lab=VIN}
T {x20 of rm: pulls vff up, pull-down on} 2540 850 0 0 0.15 0.15 {}
T {supply-slope sink: pga follows a falling vin} 0 990 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1150 0 0 {name=DAK model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1120 0 0 {name=l301 lab=VIN}
C {lab_pin.sym} 0 1180 0 0 {name=l302 lab=ZV}
T {4 pF, equal to ca, so a falling vin draws through dav what ca would take from v1} 20 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1150 0 0 {name=DAV l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1120 0 1 {name=l303 lab=PGA}
C {lab_pin.sym} 240 1150 0 0 {name=l304 lab=NB}
C {lab_pin.sym} 280 1180 0 1 {name=l305 lab=ZV}
C {lab_pin.sym} 280 1150 0 1 {name=l306 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1150 0 0 {name=DAB l=32u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1120 0 1 {name=l307 lab=ZV}
C {lab_pin.sym} 500 1150 0 0 {name=l308 lab=NB}
C {lab_pin.sym} 540 1180 0 1 {name=l309 lab=VSS}
C {lab_pin.sym} 540 1150 0 1 {name=l310 lab=VSS}
T {0.15 uA keeps zv defined} 460 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1150 0 0 {name=DAZ l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1120 0 1 {name=l311 lab=ZV}
C {lab_pin.sym} 760 1150 0 0 {name=l312 lab=ZV}
C {lab_pin.sym} 800 1180 0 1 {name=l313 lab=VSS}
C {lab_pin.sym} 800 1150 0 1 {name=l314 lab=VSS}
T {caps zv when vin rises, so the sink is ready again within microseconds} 720 1200 0 0 0.15 0.15 {}
