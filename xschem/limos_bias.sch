v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE CURRENT AND BIAS} 0 -360 0 0 0.4 0.4 {}
T {VTOP = VREF (1 + Ra/Rb) = 2.00 V; the unit current VREF/(8 Rb) is about 0.40 uA at 27 C.} 0 -320 0 0 0.2 0.2 {}
T {Ra and Rb are 60% rhigh and 40% rppd by resistance at 27 C: the string's TC of about -1400 ppm/K makes the ramp current rise with temperature and cancels the stack's curvature in the code (DR4). Equal composition keeps VTOP free of it.} 0 -290 0 0 0.2 0.2 {}
C {iopin.sym} 0 -240 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 0 -220 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -200 0 0 {name=p3 lab=VBP}
C {opin.sym} 0 -180 0 0 {name=p4 lab=VBPC}
C {opin.sym} 0 -160 0 0 {name=p5 lab=FB}
C {iopin.sym} 0 -140 0 0 {name=p6 lab=VTOP}
C {opin.sym} 0 -120 0 0 {name=p7 lab=VBN}
C {opin.sym} 0 -100 0 0 {name=p8 lab=VBN_SINK}
C {opin.sym} 0 -80 0 0 {name=p9 lab=VBNC}
T {PASS DEVICE, OTA STAGE 2} 200 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 80 0 0 {name=M1 l=10u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 50 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 180 80 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 220 110 0 1 {name=l3 lab=PASS}
C {lab_pin.sym} 220 80 0 1 {name=l4 lab=VDDA}
T {8 ramp units in one device: string current 8 Iu} 260 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 280 0 0 {name=M2 l=2u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 250 0 1 {name=l5 lab=PASS}
C {lab_pin.sym} 180 280 0 0 {name=l6 lab=VBPC}
C {lab_pin.sym} 220 310 0 1 {name=l7 lab=VTOP}
C {lab_pin.sym} 220 280 0 1 {name=l8 lab=VDDA}
T {cascode as on the ramp units, so that the pass and the units see the same VDS} 260 270 0 0 0.2 0.2 {}
T {STRING} 800 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 800 80 0 0 {name=R1 w=1e-6 l=101.2e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 50 0 1 {name=l9 lab=VTOP}
C {lab_pin.sym} 800 110 0 1 {name=l10 lab=RA}
T {Ra, rhigh part: 150 kOhm at 27 C. The rhigh sections are 1 um wide, four times the area of 0.5 um ones at the same resistance: their mismatch sets VTOP's spread, and with it the sensor's headroom over the pedestal (R4-3)} 860 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 240 0 0 {name=R2 w=0.5e-6 l=195.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 210 0 1 {name=l11 lab=RA}
C {lab_pin.sym} 800 270 0 1 {name=l12 lab=FB}
T {Ra, rppd part: 100 kOhm} 860 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 400 0 0 {name=R3 w=1e-6 l=151.2e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 1 {name=l13 lab=FB}
C {lab_pin.sym} 800 430 0 1 {name=l14 lab=RB}
T {Rb, rhigh part: 224 kOhm} 860 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 560 0 0 {name=R4 w=0.5e-6 l=294e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 530 0 1 {name=l15 lab=RB}
C {lab_pin.sym} 800 590 0 1 {name=l16 lab=VSS}
T {Rb, rppd part: 149 kOhm; Ra/Rb = 0.668} 860 550 0 0 0.2 0.2 {}
T {OTA TAIL BIAS VBN} 200 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 520 0 0 {name=M3 l=10u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 180 520 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 220 550 0 1 {name=l19 lab=VBNC}
C {lab_pin.sym} 220 520 0 1 {name=l20 lab=VDDA}
T {unit without cascode: this branch must conduct while VBPC is still at VDDA, or start-up locks} 260 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 610 0 0 {name=M9 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 580 0 1 {name=l57 lab=VBNC}
C {lab_pin.sym} 180 610 0 0 {name=l58 lab=VBNC}
C {lab_pin.sym} 220 640 0 1 {name=l59 lab=VBN}
C {lab_pin.sym} 220 610 0 1 {name=l60 lab=VSS}
T {OTA cascode bias VBNC, stacked on the VBN diode in the same unit current: no current of its own. W/L 1/40, strong inversion: VBNC about 1.8 (fast) to 2.1 V (slow)} 260 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 610 0 0 {name=C1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 580 0 1 {name=l61 lab=VBNC}
C {lab_pin.sym} 600 640 0 1 {name=l62 lab=VSS}
T {0.3 pF: M3's drain couples VDDA into VBNC (about 1 MOhm); undecoupled, VBNC carries it through the cascodes and Cc onto VTOP (VSENSE/VDDA -23 instead of -27 dB with the comparator's well off VDDA)} 660 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 700 0 0 {name=M4 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l21 lab=VBN}
C {lab_pin.sym} 180 700 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 220 730 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 700 0 1 {name=l24 lab=VSS}
T {VBN diode} 260 690 0 0 0.2 0.2 {}
T {CASCODE BIAS VBPC} 200 800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 920 0 0 {name=M5 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 890 0 1 {name=l25 lab=VBPC}
C {lab_pin.sym} 180 920 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 220 950 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 220 920 0 1 {name=l28 lab=VSS}
T {one unit current} 260 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1100 0 0 {name=M6 l=12u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 180 1100 0 0 {name=l30 lab=VBPC}
C {lab_pin.sym} 220 1130 0 1 {name=l31 lab=VBPC}
C {lab_pin.sym} 220 1100 0 1 {name=l32 lab=VDDA}
T {W/L 1/14 of the unit: VSG about 1.5 V leaves the units about 0.4 V of VDS} 260 1090 0 0 0.2 0.2 {}
T {SENSOR SINK BIAS VBN_SINK} 800 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 820 0 0 {name=M7 l=10u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 790 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 780 820 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 820 850 0 1 {name=l35 lab=SINKU}
C {lab_pin.sym} 820 820 0 1 {name=l36 lab=VDDA}
T {unit} 860 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1000 0 0 {name=M8 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l37 lab=SINKU}
C {lab_pin.sym} 780 1000 0 0 {name=l38 lab=VBPC}
C {lab_pin.sym} 820 1030 0 1 {name=l39 lab=VBN_SINK}
C {lab_pin.sym} 820 1000 0 1 {name=l40 lab=VDDA}
T {cascode} 860 990 0 0 0.2 0.2 {}
T {one unit current into the sink's diode, which sits beside the sink in limos_core} 860 1170 0 0 0.2 0.2 {}
T {START-UP} 1400 -40 0 0 0.3 0.3 {}
T {With no current FB is at VSS, S is high: M12 pulls VBP down, M13 brings VBPC down with it (the pass cascode conducts as soon as the pass does, so VTOP never falls below VSS), and M14 lifts VBNC, which gives the OTA its tail and cascodes before the pass conducts. Once VTOP passes about 1 V, FB turns M11 on and S falls to VSS.} 1400 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 120 0 0 {name=M10 l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 90 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 1380 120 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1420 150 0 1 {name=l47 lab=S}
C {lab_pin.sym} 1420 120 0 1 {name=l48 lab=VDDA}
T {weak pull-up, tens of nA} 1460 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 320 0 0 {name=M11 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 290 0 1 {name=l49 lab=S}
C {lab_pin.sym} 1380 320 0 0 {name=l50 lab=FB}
C {lab_pin.sym} 1420 350 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1420 320 0 1 {name=l52 lab=VSS}
T {detects the string's current at FB, not VBN: VBN now rises only after VBNC has charged, too late to stop M12 before VBP overshoots. Wide: FB at 1.2 V holds S near VSS at every corner} 1460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 520 0 0 {name=M12 l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 490 0 1 {name=l53 lab=VBP}
C {lab_pin.sym} 1380 520 0 0 {name=l54 lab=S}
C {lab_pin.sym} 1420 550 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1420 520 0 1 {name=l56 lab=VSS}
T {start-up device, about 2 uA at S = VDDA: VBP reaches the pass's threshold in about 1.5 us. Longer settles alike within 2 us but overshoots less: VTOP peaks at 2.8 V (slow) with 40u, 3.1 V (ss_bcs) with 20u} 1460 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 720 0 0 {name=M13 l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 690 0 1 {name=l63 lab=VBPC}
C {lab_pin.sym} 1380 720 0 0 {name=l64 lab=S}
C {lab_pin.sym} 1420 750 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1420 720 0 1 {name=l66 lab=VSS}
T {brings VBPC down with VBP (R4-1): its 350 um2 of cascode gates fall at least as fast as VBP, ahead of the pass's threshold} 1460 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 920 0 0 {name=M14 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 890 0 1 {name=l67 lab=VDDA}
C {lab_pin.sym} 1380 920 0 0 {name=l68 lab=S}
C {lab_pin.sym} 1420 950 0 1 {name=l69 lab=VBNC}
C {lab_pin.sym} 1420 920 0 1 {name=l70 lab=VSS}
T {follower from S: lifts VBNC, and through M9 the VBN diode, while S is high; off (VGS below -1.8 V) once S falls} 1460 910 0 0 0.2 0.2 {}
