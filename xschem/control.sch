v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {floor rail} -20 -120 0 0 0.4 0.4 {}
T {enable input} -20 180 0 0 0.4 0.4 {}
T {range input} -20 480 0 0 0.4 0.4 {}
T {bias-valid detector} -20 780 0 0 0.4 0.4 {}
T {pull-up gate} -20 1080 0 0 0.4 0.4 {}
T {leaker gate} -20 1380 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=RANGE}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=BVI}
C {opin.sym} -400 -50 0 0 {name=p6 lab=VL}
C {opin.sym} -400 -20 0 0 {name=p7 lab=VF}
C {opin.sym} -400 40 0 0 {name=p9 lab=PDN}
C {opin.sym} -400 70 0 0 {name=p10 lab=PUB}
C {opin.sym} -400 100 0 0 {name=p11 lab=SEL12}
C {opin.sym} -400 130 0 0 {name=p12 lab=SEL10}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MTOP l=20u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VF}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VF}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VIN}
T {long, so it runs near its zero-tc point
at 1 to 3 uA and VIN - VL barely moves
with temperature} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=MBOT l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=VF}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=VL}
C {lab_pin.sym} 260 30 0 1 {name=l7 lab=VL}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=VF}
T {one diode drop from VL to VF,
own well to avoid body effect} 200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=MFLOOR l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=VL}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=VL}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=VSS}
T {sinks logic current into VL;
2 uA lifts VL by under 0.2 V} 440 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=RFLOOR w=0.5e-6 l=770e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 1 {name=l13 lab=VL}
C {lab_pin.sym} 720 30 0 1 {name=l14 lab=VSS}
T {400 k: takes VL to VSS while
MFLOOR is off at low VIN} 680 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=CFLOOR model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l15 lab=VL}
C {lab_pin.sym} 960 30 0 1 {name=l16 lab=VSS}
T {3 pF: an enable edge lifts VL
by 0.25 V at most} 920 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MENPASS l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=EN}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=VL}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=en_pass}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=en_pass}
T {gate on VL: the pin never puts more
than VIN - VL across the oxide;
about 100x stronger than MENKEEP} -40 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 300 0 0 {name=MENP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 270 0 1 {name=l21 lab=VIN}
C {lab_pin.sym} 220 300 0 0 {name=l22 lab=en_pass}
C {lab_pin.sym} 260 330 0 1 {name=l23 lab=en_inv}
C {lab_pin.sym} 260 300 0 1 {name=l24 lab=VIN}
T {strong against MENN, so the
trip point sits high} 200 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 300 0 0 {name=MENN l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 270 0 1 {name=l25 lab=en_inv}
C {lab_pin.sym} 460 300 0 0 {name=l26 lab=en_pass}
C {lab_pin.sym} 500 330 0 1 {name=l27 lab=VL}
C {lab_pin.sym} 500 300 0 1 {name=l28 lab=VSS}
T {weak: a pin low leaves en_pass one
threshold above VL, which must read low} 440 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 300 0 0 {name=MENKEEP l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=l29 lab=en_pass}
C {lab_pin.sym} 700 300 0 0 {name=l30 lab=en_inv}
C {lab_pin.sym} 740 330 0 1 {name=l31 lab=VL}
C {lab_pin.sym} 740 300 0 1 {name=l32 lab=VSS}
T {long: restores the low level to VL
and loses to MENPASS on a rising pin} 680 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 300 0 0 {name=MENHP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 270 0 1 {name=l33 lab=VIN}
C {lab_pin.sym} 940 300 0 0 {name=l34 lab=en_inv}
C {lab_pin.sym} 980 330 0 1 {name=l35 lab=enh}
C {lab_pin.sym} 980 300 0 1 {name=l36 lab=VIN}
T {drives 30 fF and two gates} 920 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MENHN l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l37 lab=enh}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=en_inv}
C {lab_pin.sym} 1220 330 0 1 {name=l39 lab=VL}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=VSS}
T {minimum length for 3 V on the gate} 1160 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MRGPASS l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=RANGE}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=VL}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=range_pass}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=range_pass}
T {as MENPASS} -40 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 600 0 0 {name=MRGP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 570 0 1 {name=l53 lab=VIN}
C {lab_pin.sym} 220 600 0 0 {name=l54 lab=range_pass}
C {lab_pin.sym} 260 630 0 1 {name=l55 lab=range_inv}
C {lab_pin.sym} 260 600 0 1 {name=l56 lab=VIN}
T {as MENP} 200 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 600 0 0 {name=MRGN l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=l57 lab=range_inv}
C {lab_pin.sym} 460 600 0 0 {name=l58 lab=range_pass}
C {lab_pin.sym} 500 630 0 1 {name=l59 lab=VL}
C {lab_pin.sym} 500 600 0 1 {name=l60 lab=VSS}
T {as MENN} 440 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 600 0 0 {name=MRGKEEP l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l61 lab=range_pass}
C {lab_pin.sym} 700 600 0 0 {name=l62 lab=range_inv}
C {lab_pin.sym} 740 630 0 1 {name=l63 lab=VL}
C {lab_pin.sym} 740 600 0 1 {name=l64 lab=VSS}
T {as MENKEEP} 680 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 600 0 0 {name=MSEL12P l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 1 {name=l65 lab=VIN}
C {lab_pin.sym} 940 600 0 0 {name=l66 lab=range_inv}
C {lab_pin.sym} 980 630 0 1 {name=l67 lab=SEL12}
C {lab_pin.sym} 980 600 0 1 {name=l68 lab=VIN}
T {weak, about 1 uA at 3.6 V, so the clamp holds sel12 near 2.7 V} 920 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MSEL12N l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l69 lab=SEL12}
C {lab_pin.sym} 1180 600 0 0 {name=l70 lab=range_inv}
C {lab_pin.sym} 1220 630 0 1 {name=l71 lab=VL}
C {lab_pin.sym} 1220 600 0 1 {name=l72 lab=VSS}
T {minimum length for 3 V on the gate} 1160 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 600 0 0 {name=MSEL10P l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 570 0 1 {name=l73 lab=VIN}
C {lab_pin.sym} 1420 600 0 0 {name=l74 lab=range_pass}
C {lab_pin.sym} 1460 630 0 1 {name=l75 lab=SEL10}
C {lab_pin.sym} 1460 600 0 1 {name=l76 lab=VIN}
T {as MSEL12P, driven from range_pass so that a clamped sel12 never half-opens it} 1400 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 600 0 0 {name=MSEL10N l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 1 {name=l77 lab=SEL10}
C {lab_pin.sym} 1660 600 0 0 {name=l78 lab=range_pass}
C {lab_pin.sym} 1700 630 0 1 {name=l79 lab=VL}
C {lab_pin.sym} 1700 600 0 1 {name=l80 lab=VSS}
T {minimum length for 3 V on the gate} 1640 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MLEAK l=25u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l81 lab=BVI}
C {lab_pin.sym} -20 900 0 0 {name=l82 lab=leak_gate}
C {lab_pin.sym} 20 930 0 1 {name=l83 lab=VL}
C {lab_pin.sym} 20 900 0 1 {name=l84 lab=VSS}
T {sets the valid threshold, 0.07 to
0.5 uA; saturates on leak_gate, so BVI
snaps to the clamps once it is passed} -40 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 900 0 0 {name=MCLAMP1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 870 0 1 {name=l85 lab=BVI}
C {lab_pin.sym} 220 900 0 0 {name=l86 lab=BVI}
C {lab_pin.sym} 260 930 0 1 {name=l87 lab=clamp_mid}
C {lab_pin.sym} 260 900 0 1 {name=l88 lab=VSS}
T {four diodes to VSS hold BVI below
VIN and keep the bias current out of VL} 200 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 900 0 0 {name=MCLAMP2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 870 0 1 {name=l89 lab=clamp_mid}
C {lab_pin.sym} 460 900 0 0 {name=l90 lab=clamp_mid}
C {lab_pin.sym} 500 930 0 1 {name=l91 lab=clamp_low}
C {lab_pin.sym} 500 900 0 1 {name=l92 lab=VSS}
T {as MCLAMP1} 440 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 900 0 0 {name=MCLAMP3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 870 0 1 {name=l93 lab=clamp_low}
C {lab_pin.sym} 700 900 0 0 {name=l94 lab=clamp_low}
C {lab_pin.sym} 740 930 0 1 {name=l95 lab=clamp_bot}
C {lab_pin.sym} 740 900 0 1 {name=l96 lab=VSS}
T {as MCLAMP1} 680 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1500 0 0 {name=MCLAMP4 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1470 0 1 {name=lc4d lab=clamp_bot}
C {lab_pin.sym} 940 1500 0 0 {name=lc4g lab=clamp_bot}
C {lab_pin.sym} 980 1530 0 1 {name=lc4s lab=VSS}
C {lab_pin.sym} 980 1500 0 1 {name=lc4b lab=VSS}
T {as MCLAMP1; with four diodes a valid
BVI stands well above VL plus MSENSE's
threshold at 3.6 V, so BVI is free to
follow a bump of VL through CBVI} 920 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2160 900 0 0 {name=CBVI model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 870 0 1 {name=l141 lab=BVI}
C {lab_pin.sym} 2160 930 0 1 {name=l142 lab=VL}
T {38 fF: BVI follows VL when
switching charge lifts VL} 2120 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 900 0 0 {name=MSENSE l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 870 0 1 {name=l97 lab=bias_bad}
C {lab_pin.sym} 940 900 0 0 {name=l98 lab=BVI}
C {lab_pin.sym} 980 930 0 1 {name=l99 lab=VL}
C {lab_pin.sym} 980 900 0 1 {name=l100 lab=VSS}
T {square: overpowers MLOAD by more
than 20x once BVI is clamped} 920 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 900 0 0 {name=MLOAD l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l101 lab=VIN}
C {lab_pin.sym} 1180 900 0 0 {name=l102 lab=VL}
C {lab_pin.sym} 1220 930 0 1 {name=l103 lab=bias_bad}
C {lab_pin.sym} 1220 900 0 1 {name=l104 lab=VIN}
T {0.5 uA at most: releases bias_bad
within 1 us of the bias dropping} 1160 950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1440 900 0 0 {name=CBAD model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 870 0 1 {name=l105 lab=bias_bad}
C {lab_pin.sym} 1440 930 0 1 {name=l106 lab=VIN}
T {38 fF to VIN holds bias_bad high
while VIN ramps faster than MLOAD} 1400 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 900 0 0 {name=MOKP l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 870 0 1 {name=l107 lab=VIN}
C {lab_pin.sym} 1660 900 0 0 {name=l108 lab=bias_bad}
C {lab_pin.sym} 1700 930 0 1 {name=l109 lab=bias_ok}
C {lab_pin.sym} 1700 900 0 1 {name=l110 lab=VIN}
T {long: limits crowbar current into VL
while bias_bad is between rails} 1640 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 900 0 0 {name=MOKN l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 870 0 1 {name=l111 lab=bias_ok}
C {lab_pin.sym} 1900 900 0 0 {name=l112 lab=bias_bad}
C {lab_pin.sym} 1940 930 0 1 {name=l113 lab=VL}
C {lab_pin.sym} 1940 900 0 1 {name=l114 lab=VSS}
T {as MOKP} 1880 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MGATEP l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l143 lab=VIN}
C {lab_pin.sym} -20 1500 0 0 {name=l144 lab=VL}
C {lab_pin.sym} 20 1530 0 1 {name=l145 lab=leak_gate}
C {lab_pin.sym} 20 1500 0 1 {name=l146 lab=VIN}
T {tens of nA into the two diodes below;
leak_gate follows VIN at low VIN} -40 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1500 0 0 {name=MGATEP2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1470 0 1 {name=l147 lab=leak_gate}
C {lab_pin.sym} 220 1500 0 0 {name=l148 lab=gate_mid}
C {lab_pin.sym} 260 1530 0 1 {name=l149 lab=gate_mid}
C {lab_pin.sym} 260 1500 0 1 {name=l150 lab=leak_gate}
T {own well: with MGATEN it caps leak_gate
one threshold of each kind above VL, so
MLEAK saturates at every VIN and BVI snaps} 200 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1500 0 0 {name=MGATEN l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1470 0 1 {name=l151 lab=gate_mid}
C {lab_pin.sym} 460 1500 0 0 {name=l152 lab=gate_mid}
C {lab_pin.sym} 500 1530 0 1 {name=l153 lab=VL}
C {lab_pin.sym} 500 1500 0 1 {name=l154 lab=VSS}
T {NMOS half of the cap on leak_gate,
with the body effect that MLEAK sees} 440 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MNANDPA l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l115 lab=VIN}
C {lab_pin.sym} -20 1200 0 0 {name=l116 lab=enh}
C {lab_pin.sym} 20 1230 0 1 {name=l117 lab=PDN}
C {lab_pin.sym} 20 1200 0 1 {name=l118 lab=VIN}
T {one gate and CPUB to drive} -40 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1200 0 0 {name=MNANDPB l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1170 0 1 {name=l119 lab=VIN}
C {lab_pin.sym} 220 1200 0 0 {name=l120 lab=bias_ok}
C {lab_pin.sym} 260 1230 0 1 {name=l121 lab=PDN}
C {lab_pin.sym} 260 1200 0 1 {name=l122 lab=VIN}
T {as MNANDPA} 200 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1200 0 0 {name=MNANDNA l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1170 0 1 {name=l123 lab=PDN}
C {lab_pin.sym} 460 1200 0 0 {name=l124 lab=enh}
C {lab_pin.sym} 500 1230 0 1 {name=l125 lab=nand_mid}
C {lab_pin.sym} 500 1200 0 1 {name=l126 lab=VSS}
T {minimum length for 3 V on the gate} 440 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1200 0 0 {name=MNANDNB l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 1 {name=l127 lab=nand_mid}
C {lab_pin.sym} 700 1200 0 0 {name=l128 lab=bias_ok}
C {lab_pin.sym} 740 1230 0 1 {name=l129 lab=VL}
C {lab_pin.sym} 740 1200 0 1 {name=l130 lab=VSS}
T {minimum length for 3 V on the gate} 680 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 1200 0 0 {name=CPUB model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1170 0 1 {name=l131 lab=PDN}
C {lab_pin.sym} 960 1230 0 1 {name=l132 lab=VIN}
T {200 fF to VIN keeps PDN high, so PUB low,
while VIN ramps; 38 fF lost to the gate loads} 920 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MPUBP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l133 lab=VIN}
C {lab_pin.sym} 1180 1200 0 0 {name=l134 lab=PDN}
C {lab_pin.sym} 1220 1230 0 1 {name=l135 lab=PUB}
C {lab_pin.sym} 1220 1200 0 1 {name=l136 lab=VIN}
T {drives the 10/0.5 pull-up gate} 1160 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1200 0 0 {name=MPUBN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 1 {name=l137 lab=PUB}
C {lab_pin.sym} 1420 1200 0 0 {name=l138 lab=PDN}
C {lab_pin.sym} 1460 1230 0 1 {name=l139 lab=VL}
C {lab_pin.sym} 1460 1200 0 1 {name=l140 lab=VSS}
T {minimum length for 3 V on the gate} 1400 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 600 0 0 {name=MCL12A l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l155 lab=SEL12}
C {lab_pin.sym} 2380 600 0 0 {name=l156 lab=SEL12}
C {lab_pin.sym} 2420 630 0 1 {name=l157 lab=sel12_mid}
C {lab_pin.sym} 2420 600 0 1 {name=l158 lab=VSS}
T {three diodes hold a select line below about 2.7 V, so a tap switch never sees 3.3 V while fb is still at ground; three, because body effect lifts each one higher} 2340 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 840 0 0 {name=MCL12B l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 810 0 1 {name=l159 lab=sel12_mid}
C {lab_pin.sym} 2380 840 0 0 {name=l160 lab=sel12_mid}
C {lab_pin.sym} 2420 870 0 1 {name=l161 lab=sel12_low}
C {lab_pin.sym} 2420 840 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1080 0 0 {name=MCL12C l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1050 0 1 {name=l163 lab=sel12_low}
C {lab_pin.sym} 2380 1080 0 0 {name=l164 lab=sel12_low}
C {lab_pin.sym} 2420 1110 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 2420 1080 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 600 0 0 {name=MCL10A l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 570 0 1 {name=l167 lab=SEL10}
C {lab_pin.sym} 2620 600 0 0 {name=l168 lab=SEL10}
C {lab_pin.sym} 2660 630 0 1 {name=l169 lab=sel10_mid}
C {lab_pin.sym} 2660 600 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 840 0 0 {name=MCL10B l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 810 0 1 {name=l171 lab=sel10_mid}
C {lab_pin.sym} 2620 840 0 0 {name=l172 lab=sel10_mid}
C {lab_pin.sym} 2660 870 0 1 {name=l173 lab=sel10_low}
C {lab_pin.sym} 2660 840 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 1080 0 0 {name=MCL10C l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 1050 0 1 {name=l175 lab=sel10_low}
C {lab_pin.sym} 2620 1080 0 0 {name=l176 lab=sel10_low}
C {lab_pin.sym} 2660 1110 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 2660 1080 0 1 {name=l178 lab=VSS}
