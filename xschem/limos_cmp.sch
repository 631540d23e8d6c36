v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -360 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 0 -330 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -300 0 0 {name=p3 lab=INP}
C {ipin.sym} 0 -270 0 0 {name=p4 lab=INN}
C {ipin.sym} 0 -240 0 0 {name=p5 lab=VBP}
C {ipin.sym} 0 -210 0 0 {name=p6 lab=VBPC}
C {opin.sym} 0 -180 0 0 {name=p7 lab=OUT}
T {OUT is high while INP > INN and falls when INN rises past INP. OUT swings from 0 to the clamp level (1.7-2.1 V), not to VDDA.} 200 -360 0 0 0.2 0.2 {}
T {With VBP within 0.4 V of VDDA (no bias current) the detector pulls OUT to VSS, so the down-shifted CMP reads high.} 200 -330 0 0 0.2 0.2 {}

T {TAIL} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=10u w=96u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail_mid}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {16 mirror units in one device: 8.8 uA tail} 100 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 160 0 0 {name=M2 l=2u w=96u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=tail_mid}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=VBPC}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=VDDA}
T {16 cascode units: tail current does not follow VDDA} 100 140 0 0 0.2 0.2 {}

T {INPUT PAIR AND MIRROR} 0 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=M3 l=1u w=11u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=tail}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=mirror}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VDDA}
T {n-well on VDDA: body effect adds 0.3-0.5 V of VSG, which keeps the pair saturated down to 0.15 V input against the 1.2 V mirror diode} 100 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 560 0 0 {name=M4 l=1u w=11u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l13 lab=tail}
C {lab_pin.sym} -20 560 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 20 590 0 1 {name=l15 lab=stage1}
C {lab_pin.sym} 20 560 0 1 {name=l16 lab=VDDA}
T {its Cgd couples the stage1 swing into INP, the high-impedance sensor node: kickback there (0.8-1.9 mV through 1 MOhm) sets a third of the delay, so W stays at 11 um} 100 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=M5 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l17 lab=mirror}
C {lab_pin.sym} -20 720 0 0 {name=l18 lab=mirror}
C {lab_pin.sym} 20 750 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 720 0 1 {name=l20 lab=VSS}
T {strong inversion and 16 um2: mirror mismatch adds about 0.8 mV sigma at the input, the pair 1.6 mV} 100 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=M6 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l21 lab=stage1}
C {lab_pin.sym} -20 880 0 0 {name=l22 lab=mirror}
C {lab_pin.sym} 20 910 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 880 0 1 {name=l24 lab=VSS}

T {STAGE 2} 800 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M7 l=10u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 780 0 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 820 30 0 1 {name=l27 lab=load_mid}
C {lab_pin.sym} 820 0 0 1 {name=l28 lab=VDDA}
T {8 mirror units: 4.4 uA load} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 160 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l29 lab=load_mid}
C {lab_pin.sym} 780 160 0 0 {name=l30 lab=VBPC}
C {lab_pin.sym} 820 190 0 1 {name=l31 lab=OUT}
C {lab_pin.sym} 820 160 0 1 {name=l32 lab=VDDA}
T {small cascode: hides the 48 um load drain from OUT} 900 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 320 0 0 {name=M9 l=3u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l33 lab=OUT}
C {lab_pin.sym} 780 320 0 0 {name=l34 lab=stage1}
C {lab_pin.sym} 820 350 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 820 320 0 1 {name=l36 lab=VSS}
T {same W/L and current as the mirror diode at balance: trips at its VGS, so no systematic offset and none of its drift} 900 300 0 0 0.2 0.2 {}

T {OUTPUT AND STAGE 1 CLAMPS} 800 460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 560 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 530 0 1 {name=l37 lab=OUT}
C {lab_pin.sym} 780 560 0 0 {name=l38 lab=OUT}
C {lab_pin.sym} 820 590 0 1 {name=l39 lab=clamp_mid}
C {lab_pin.sym} 820 560 0 1 {name=l40 lab=VSS}
T {two diodes hold OUT at 1.7-2.1 V: less swing on the Miller capacitance of M9, still above VDDD} 900 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 720 0 0 {name=M11 l=3u w=1.1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 690 0 1 {name=l41 lab=clamp_mid}
C {lab_pin.sym} 780 720 0 0 {name=l42 lab=clamp_mid}
C {lab_pin.sym} 820 750 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 820 720 0 1 {name=l44 lab=VSS}
T {1.5x the W/L of M9: stage1 rests about 0.1 V below the trip of M9} 900 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 880 0 0 {name=M12 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 850 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 780 880 0 0 {name=l46 lab=OUT}
C {lab_pin.sym} 820 910 0 1 {name=l47 lab=stage1}
C {lab_pin.sym} 820 880 0 1 {name=l48 lab=VSS}
T {follower from OUT, 2x M10 for 2x its current: holds stage1 one VGS below OUT while OUT is high, so stage1 swings 0.1-0.2 V, not 1 V, before the trip. Off once OUT falls; no current at the static trip point.} 900 860 0 0 0.2 0.2 {}

T {BIAS-OFF DETECTOR} 1600 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M13 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 1580 0 0 0 {name=l50 lab=VBP}
C {lab_pin.sym} 1620 30 0 1 {name=l51 lab=bias_sense}
C {lab_pin.sym} 1620 0 0 1 {name=l52 lab=VDDA}
T {short and wide: at the unit VSG it can carry 100x the pull-down, so bias_sense sits at VDDA} 1700 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 160 0 0 {name=M14 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 130 0 1 {name=l53 lab=bias_sense}
C {lab_pin.sym} 1580 160 0 0 {name=l54 lab=VBP}
C {lab_pin.sym} 1620 190 0 1 {name=l55 lab=sense_1}
C {lab_pin.sym} 1620 160 0 1 {name=l56 lab=VSS}
T {gate on VBP over two diodes: 0.02-100 nA while biased, strong once VBP reaches VDDA} 1700 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 320 0 0 {name=M15 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 1 {name=l57 lab=sense_1}
C {lab_pin.sym} 1580 320 0 0 {name=l58 lab=sense_1}
C {lab_pin.sym} 1620 350 0 1 {name=l59 lab=sense_2}
C {lab_pin.sym} 1620 320 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 480 0 0 {name=M16 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 450 0 1 {name=l61 lab=sense_2}
C {lab_pin.sym} 1580 480 0 0 {name=l62 lab=sense_2}
C {lab_pin.sym} 1620 510 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1620 480 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 640 0 0 {name=M17 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 610 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 1580 640 0 0 {name=l66 lab=bias_sense}
C {lab_pin.sym} 1620 670 0 1 {name=l67 lab=bias_off}
C {lab_pin.sym} 1620 640 0 1 {name=l68 lab=VDDA}
T {inverter: bias_off high only without bias. Long M18: without bias, bias_sense still sits at 0.5-0.8 V} 1700 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 800 0 0 {name=M18 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l69 lab=bias_off}
C {lab_pin.sym} 1580 800 0 0 {name=l70 lab=bias_sense}
C {lab_pin.sym} 1620 830 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1620 800 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 960 0 0 {name=M19 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l73 lab=OUT}
C {lab_pin.sym} 1580 960 0 0 {name=l74 lab=bias_off}
C {lab_pin.sym} 1620 990 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1620 960 0 1 {name=l76 lab=VSS}
T {keeper: OUT at VSS without bias} 1700 940 0 0 0.2 0.2 {}
