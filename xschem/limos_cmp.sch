v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -480 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 0 -450 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -420 0 0 {name=p3 lab=INP}
C {ipin.sym} 0 -390 0 0 {name=p4 lab=INN}
C {ipin.sym} 0 -360 0 0 {name=p5 lab=VBP}
C {ipin.sym} 0 -330 0 0 {name=p6 lab=VBPC}
C {opin.sym} 0 -300 0 0 {name=p7 lab=OUT}
T {OUT is high while INP > INN and falls when INN rises past INP. OUT swings from VSS to VDDA; limos_dnshift takes it to the 1.2 V logic.} 200 -480 0 0 0.2 0.2 {}
T {Current, in mirror units from VBP/VBPC (0.41 uA at typ, 27 C): while INN is below INP, two followers, the VBN branch and the 4-unit tail, 7 units or 2.9 uA. Stage 2 draws current only after the crossing, where a fast conversion ends; the output inverter draws none in either state.} 200 -450 0 0 0.2 0.2 {}
T {Kick (R4-7): INP sees only the gate of a follower whose source, drain and well stay still until the crossing; no stage-1 node or moving tail touches it.} 200 -420 0 0 0.2 0.2 {}
T {With VBP within 0.4 V of VDDA (no bias current) the detector pulls OUT to VSS, so the down-shifted CMP reads high.} 200 -390 0 0 0.2 0.2 {}
T {Layout: PMOS unit 6u/10u with its cascode 6u/2u, four pairs (M1/M2, M3/M4, M7/M8, and M17/M18 of the same sizes, the output pull-up), in line with dummies as in the core. NMOS unit 4u/2u, six fingers (M9 1, M10 4, M16 1), in line with dummies.} 200 -360 0 0 0.2 0.2 {}
T {M5 and M6: 2 x 5u/2u each, interdigitated, each in its own n-well tied to its source. M11 and M12: 2 x 4u/1u each, interdigitated. PMOS mirror finger 1.5u/3u, five (M13 2, M14 2, M15 1), in line.} 200 -330 0 0 0.2 0.2 {}
T {INPUT FOLLOWERS} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=10u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=fp_mid}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {one mirror unit, as in the core and the reference: the INP follower's current} 100 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 160 0 0 {name=M2 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=fp_mid}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=VBPC}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=INPF}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=VDDA}
T {the unit's cascode: the current does not follow VDDA or the input level} 100 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=M3 l=10u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=fn_mid}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=VDDA}
T {the same unit for the INN follower} 100 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=M4 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l13 lab=fn_mid}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=VBPC}
C {lab_pin.sym} 20 510 0 1 {name=l15 lab=INNF}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=VDDA}
T {its cascode} 100 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=M5 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l17 lab=INPF}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=INP}
C {lab_pin.sym} 20 670 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 640 0 1 {name=l20 lab=INPF}
T {follower on INP: lifts VSENSE (0 to 1.1 V) one VSG for the NMOS pair. Its source, drain (VSS) and well stay still while VRAMP rises, so INP takes no kick. Own n-well on its source: on VDDA the well coupled VDDA into VSENSE at -15 dB through the gate, now -36 dB. Two 5u/2u fingers, interdigitated with M6: their VSG mismatch is most of the offset} 100 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=M6 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l21 lab=INNF}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=INN}
C {lab_pin.sym} 20 830 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l24 lab=INNF}
T {matched to M5, well on its source too: the two shifts cancel in process, supply and temperature. Drain on VSS, not on a bias diode, so VRAMP's steps at the release reach no node of the INP side but the tail} 100 780 0 0 0.2 0.2 {}
T {NMOS BIAS, TAIL, PAIR AND MIRROR} 800 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M7 l=10u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 780 0 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 820 30 0 1 {name=l27 lab=nb_mid}
C {lab_pin.sym} 820 0 0 1 {name=l28 lab=VDDA}
T {one mirror unit for the NMOS bias VBN} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 160 0 0 {name=M8 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l29 lab=nb_mid}
C {lab_pin.sym} 780 160 0 0 {name=l30 lab=VBPC}
C {lab_pin.sym} 820 190 0 1 {name=l31 lab=VBN}
C {lab_pin.sym} 820 160 0 1 {name=l32 lab=VDDA}
T {its cascode} 900 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 320 0 0 {name=M9 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l33 lab=VBN}
C {lab_pin.sym} 780 320 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 820 350 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 820 320 0 1 {name=l36 lab=VSS}
T {NMOS unit, diode: 4u/2u in weak inversion, so the units it biases stay saturated from 0.1 V} 900 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 480 0 0 {name=M10 l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 450 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 780 480 0 0 {name=l38 lab=VBN}
C {lab_pin.sym} 820 510 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 820 480 0 1 {name=l40 lab=VSS}
T {4 NMOS units: 1.6 uA tail, whose gm sets the delay (115-120 ns at the fast slope, typ, -20 to 120 C). The tail's lowest level in a conversion is 0.2 V (ss_bcs, -20 C)} 900 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 640 0 0 {name=M11 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 610 0 1 {name=l41 lab=mirror}
C {lab_pin.sym} 780 640 0 0 {name=l42 lab=INPF}
C {lab_pin.sym} 820 670 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 820 640 0 1 {name=l44 lab=VSS}
T {INP side. An NMOS pair: while INN is below INP this side carries the tail, which then sits one VGS below INPF and does not move with the ramp; its drain is the mirror diode. Weak inversion for gm; two 4u/1u fingers, interdigitated with M12} 900 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=M12 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l45 lab=stage1}
C {lab_pin.sym} 780 800 0 0 {name=l46 lab=INNF}
C {lab_pin.sym} 820 830 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 820 800 0 1 {name=l48 lab=VSS}
T {INN side: drives stage1, which swings; only VRAMP's follower sees that} 900 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 960 0 0 {name=M13 l=3u w=3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 780 960 0 0 {name=l50 lab=mirror}
C {lab_pin.sym} 820 990 0 1 {name=l51 lab=mirror}
C {lab_pin.sym} 820 960 0 1 {name=l52 lab=VDDA}
T {mirror diode, two 1.5u/3u fingers: 2 units at balance} 900 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1120 0 0 {name=M14 l=3u w=3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1090 0 1 {name=l53 lab=VDDA}
C {lab_pin.sym} 780 1120 0 0 {name=l54 lab=mirror}
C {lab_pin.sym} 820 1150 0 1 {name=l55 lab=stage1}
C {lab_pin.sym} 820 1120 0 1 {name=l56 lab=VDDA}
T {matched to M13. While INN is below INP it holds stage1 at VDDA and carries nothing: stage 1 draws the tail and no more} 900 1100 0 0 0.2 0.2 {}
T {STAGES 2 AND 3} 1600 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M15 l=3u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} 1580 0 0 0 {name=l58 lab=stage1}
C {lab_pin.sym} 1620 30 0 1 {name=l59 lab=stage2}
C {lab_pin.sym} 1620 0 0 1 {name=l60 lab=VDDA}
T {one finger of M13: half its W/L for half its current at balance (M16, one unit), so it trips where stage1 equals the diode's level: no systematic offset, and none of its drift. Small, so stage1 swings fast. Off before the crossing} 1700 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 160 0 0 {name=M16 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 130 0 1 {name=l61 lab=stage2}
C {lab_pin.sym} 1580 160 0 0 {name=l62 lab=VBN}
C {lab_pin.sym} 1620 190 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1620 160 0 1 {name=l64 lab=VSS}
T {one NMOS unit: holds stage2 at VSS while stage1 sits at VDDA, with no current then; M15 overrides it at the crossing, so stage2 swings rail to rail} 1700 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 320 0 0 {name=M17 l=10u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 1580 320 0 0 {name=l66 lab=bias_off}
C {lab_pin.sym} 1620 350 0 1 {name=l67 lab=load_mid}
C {lab_pin.sym} 1620 320 0 1 {name=l68 lab=VDDA}
T {enable of the pull-up: on (gate at VSS) while biased, off without bias so that the keeper M26 holds OUT low. Not on VBP: a VBP-gated unit that switches from no current to its unit current at each decision kicked VBP, the core's ramp mirror and the sensor (VRAMP 2.4 mV, VSENSE 16 mV at typ)} 1700 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 480 0 0 {name=M18 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 450 0 1 {name=l69 lab=load_mid}
C {lab_pin.sym} 1580 480 0 0 {name=l70 lab=stage2}
C {lab_pin.sym} 1620 510 0 1 {name=l71 lab=OUT}
C {lab_pin.sym} 1620 480 0 1 {name=l72 lab=VDDA}
T {pull-up of the output inverter with M19, driven rail to rail by stage2: no static current in either state and no bias node touched} 1700 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 640 0 0 {name=M19 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 610 0 1 {name=l73 lab=OUT}
C {lab_pin.sym} 1580 640 0 0 {name=l74 lab=stage2}
C {lab_pin.sym} 1620 670 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1620 640 0 1 {name=l76 lab=VSS}
T {pull-down of the output inverter: driven rail to rail by stage2, pulls OUT through the down-shifter's threshold within nanoseconds} 1700 620 0 0 0.2 0.2 {}
T {BIAS-OFF DETECTOR} 2400 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=M20 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l77 lab=VDDA}
C {lab_pin.sym} 2380 0 0 0 {name=l78 lab=VBP}
C {lab_pin.sym} 2420 30 0 1 {name=l79 lab=bias_sense}
C {lab_pin.sym} 2420 0 0 1 {name=l80 lab=VDDA}
T {short and wide: at the unit VSG it can carry 100x the pull-down, so bias_sense sits at VDDA} 2500 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 160 0 0 {name=M21 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 130 0 1 {name=l81 lab=bias_sense}
C {lab_pin.sym} 2380 160 0 0 {name=l82 lab=VBP}
C {lab_pin.sym} 2420 190 0 1 {name=l83 lab=sense_1}
C {lab_pin.sym} 2420 160 0 1 {name=l84 lab=VSS}
T {gate on VBP over two diodes: 0.02-100 nA while biased, strong once VBP reaches VDDA} 2500 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 320 0 0 {name=M22 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 290 0 1 {name=l85 lab=sense_1}
C {lab_pin.sym} 2380 320 0 0 {name=l86 lab=sense_1}
C {lab_pin.sym} 2420 350 0 1 {name=l87 lab=sense_2}
C {lab_pin.sym} 2420 320 0 1 {name=l88 lab=VSS}
T {diode} 2500 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 480 0 0 {name=M23 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 450 0 1 {name=l89 lab=sense_2}
C {lab_pin.sym} 2380 480 0 0 {name=l90 lab=sense_2}
C {lab_pin.sym} 2420 510 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2420 480 0 1 {name=l92 lab=VSS}
T {diode} 2500 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 640 0 0 {name=M24 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 610 0 1 {name=l93 lab=VDDA}
C {lab_pin.sym} 2380 640 0 0 {name=l94 lab=bias_sense}
C {lab_pin.sym} 2420 670 0 1 {name=l95 lab=bias_off}
C {lab_pin.sym} 2420 640 0 1 {name=l96 lab=VDDA}
T {inverter: bias_off high only without bias. Long M25: without bias, bias_sense still sits at 0.5-0.8 V} 2500 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 800 0 0 {name=M25 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=l97 lab=bias_off}
C {lab_pin.sym} 2380 800 0 0 {name=l98 lab=bias_sense}
C {lab_pin.sym} 2420 830 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2420 800 0 1 {name=l100 lab=VSS}
T {the inverter's pull-down} 2500 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 960 0 0 {name=M26 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 930 0 1 {name=l101 lab=OUT}
C {lab_pin.sym} 2380 960 0 0 {name=l102 lab=bias_off}
C {lab_pin.sym} 2420 990 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2420 960 0 1 {name=l104 lab=VSS}
T {keeper: OUT at VSS without bias (M17 is then off)} 2500 940 0 0 0.2 0.2 {}
