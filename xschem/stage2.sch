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
C {ipin.sym} -400 40 0 0 {name=p13 lab=PDN}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -240 0 0 {name=DAD l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -270 0 1 {name=l35 lab=VIN}
C {lab_pin.sym} 1020 -240 0 0 {name=l36 lab=PGA}
C {lab_pin.sym} 1060 -210 0 1 {name=l37 lab=PGA}
C {lab_pin.sym} 1060 -240 0 1 {name=l38 lab=VIN}
T {small diode, 0.3 uA: little gate on pga} 980 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -240 0 0 {name=DAP l=0.5u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -270 0 1 {name=l39 lab=DS}
C {lab_pin.sym} 1280 -240 0 0 {name=l40 lab=PGA}
C {lab_pin.sym} 1320 -210 0 1 {name=l41 lab=GA}
C {lab_pin.sym} 1320 -240 0 1 {name=l42 lab=VIN}
T {x40 of dad, 12 uA: ga moves within a few ns} 1240 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CA model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l43 lab=V1}
C {lab_pin.sym} 1040 30 0 0 {name=l44 lab=PGA}
T {4 pF, large against the 0.4 pF of the drive gates} 1060 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=DAW l=0.5u w=320u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=lDAWs lab=VIN}
C {lab_pin.sym} 1280 0 0 0 {name=lDAWg lab=PDN}
C {lab_pin.sym} 1320 30 0 1 {name=lDAWd lab=DS}
C {lab_pin.sym} 1320 0 0 1 {name=lDAWb lab=VIN}
T {drive a's supply switch: pdn high opens it while disabled, so dap stops feeding ga, pk holds ga at ground and stage 2 cannot pull v2 down; pga keeps its level, so dap's gate stays within vin - 0.6 V of a grounded ga. 320 um: about 50 ohm at 1.6 V and ss, which adds about 2 mV to the undershoot at slow_hot on the schematic (3 mV on the extracted core) against 7 mV at 80 um} 1240 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 240 0 0 {name=DAS l=8u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 210 0 1 {name=l45 lab=PGA}
C {lab_pin.sym} 1020 240 0 0 {name=l46 lab=NB}
C {lab_pin.sym} 1060 270 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1060 240 0 1 {name=l48 lab=VSS}
T {0.3 uA} 980 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 240 0 0 {name=DAL l=0.5u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 210 0 1 {name=l49 lab=GA}
C {lab_pin.sym} 1280 240 0 0 {name=l50 lab=GA}
C {lab_pin.sym} 1320 270 0 1 {name=l51 lab=RA}
C {lab_pin.sym} 1320 240 0 1 {name=l52 lab=VSS}
T {x4 against dap keeps ga at its old rest level} 1240 290 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1300 500 0 0 {name=RA w=1e-6 l=231e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 470 0 0 {name=l53 lab=RA}
C {lab_pin.sym} 1300 530 0 0 {name=l54 lab=VSS}
T {60 kOhm} 1320 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 240 0 0 {name=BA l=0.6u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 210 0 1 {name=l55 lab=V2}
C {lab_pin.sym} 1540 240 0 0 {name=l56 lab=GA}
C {lab_pin.sym} 1580 270 0 1 {name=l57 lab=SA}
C {lab_pin.sym} 1580 240 0 1 {name=l58 lab=VSS}
T {booster a, also the tcfc buffer: weak inversion at 20 uA, mA at its peak; 0.6 um since a release takes v2 to vin} 1500 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 240 0 0 {name=NSA l=4u w=14u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 210 0 1 {name=l59 lab=SA}
C {lab_pin.sym} 1800 240 0 0 {name=l60 lab=NB}
C {lab_pin.sym} 1840 270 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1840 240 0 1 {name=l62 lab=VSS}
T {10 uA: the pull-down path does the large-signal work now} 1760 290 0 0 0.15 0.15 {}
T {boosters b and c and their drive} 2080 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -240 0 0 {name=PSB l=4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -270 0 1 {name=l63 lab=VIN}
C {lab_pin.sym} 1540 -240 0 0 {name=l64 lab=PB}
C {lab_pin.sym} 1580 -210 0 1 {name=l65 lab=SB}
C {lab_pin.sym} 1580 -240 0 1 {name=l66 lab=VIN}
T {3 uA} 1500 -190 0 0 0.15 0.15 {}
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
C {sg13g2_pr/cap_cmim.sym} 0 1150 0 0 {name=DAK model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1120 0 0 {name=l301 lab=VIN}
C {lab_pin.sym} 0 1180 0 0 {name=l302 lab=ZV}
T {4 pF, equal to ca: the ramp current that pga needs, both ways} 20 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1150 0 0 {name=DAV l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1120 0 1 {name=l303 lab=PGA}
C {lab_pin.sym} 240 1150 0 0 {name=l304 lab=NV}
C {lab_pin.sym} 280 1180 0 1 {name=l305 lab=ZV}
C {lab_pin.sym} 280 1150 0 1 {name=l306 lab=VSS}
T {idles at 0.3 uA on nv; sinks what ca needs while vin falls} 200 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1150 0 0 {name=DAZ l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1120 0 1 {name=l311 lab=ZV}
C {lab_pin.sym} 760 1150 0 0 {name=l312 lab=ZV}
C {lab_pin.sym} 800 1180 0 1 {name=l313 lab=VSS}
C {lab_pin.sym} 800 1150 0 1 {name=l314 lab=VSS}
T {long, so dam copies it at any vds} 720 1200 0 0 0.15 0.15 {}
T {ramp sensor on pga: zv carries the ramp current, dao feeds it in while vin rises} 0 990 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1150 0 0 {name=DVZ l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1120 0 1 {name=l315 lab=NV2}
C {lab_pin.sym} 1020 1150 0 0 {name=l316 lab=NV2}
C {lab_pin.sym} 1060 1180 0 1 {name=l317 lab=VSS}
C {lab_pin.sym} 1060 1150 0 1 {name=l318 lab=VSS}
T {replica of daz} 980 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1150 0 0 {name=DVA l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1120 0 1 {name=l319 lab=NV}
C {lab_pin.sym} 1280 1150 0 0 {name=l320 lab=NV}
C {lab_pin.sym} 1320 1180 0 1 {name=l321 lab=NV2}
C {lab_pin.sym} 1320 1150 0 1 {name=l322 lab=VSS}
T {replica of dav} 1240 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1150 0 0 {name=DVP l=4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1120 0 1 {name=l323 lab=VIN}
C {lab_pin.sym} 1540 1150 0 0 {name=l324 lab=PB}
C {lab_pin.sym} 1580 1180 0 1 {name=l325 lab=NV}
C {lab_pin.sym} 1580 1150 0 1 {name=l326 lab=VIN}
T {0.3 uA into the replica stack} 1500 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1150 0 0 {name=DAM l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1120 0 1 {name=l327 lab=ZM}
C {lab_pin.sym} 1800 1150 0 0 {name=l328 lab=ZV}
C {lab_pin.sym} 1840 1180 0 1 {name=l329 lab=VSS}
C {lab_pin.sym} 1840 1150 0 1 {name=l330 lab=VSS}
T {copies daz: rest plus ramp current} 1760 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1150 0 0 {name=DAN l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1120 0 1 {name=l331 lab=VIN}
C {lab_pin.sym} 2060 1150 0 0 {name=l332 lab=ZM}
C {lab_pin.sym} 2100 1180 0 1 {name=l333 lab=ZM}
C {lab_pin.sym} 2100 1150 0 1 {name=l334 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 1150 0 0 {name=DAO l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 1120 0 1 {name=l335 lab=VIN}
C {lab_pin.sym} 2320 1150 0 0 {name=l336 lab=ZM}
C {lab_pin.sym} 2360 1180 0 1 {name=l337 lab=PGA}
C {lab_pin.sym} 2360 1150 0 1 {name=l338 lab=VIN}
T {returns dav rest current within 1 %, so das keeps its 0.3 uA margin, many sigma} 2280 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 500 0 0 {name=RAK l=4u w=28u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 470 0 1 {name=l339 lab=RA}
C {lab_pin.sym} 1540 500 0 0 {name=l340 lab=NB}
C {lab_pin.sym} 1580 530 0 1 {name=l341 lab=VSS}
C {lab_pin.sym} 1580 500 0 1 {name=l342 lab=VSS}
T {14 uA beside ra: past it the load is ra alone, so ga swings further on a large step} 1500 550 0 0 0.15 0.15 {}
