v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 0 -270 0 0 {name=p2 lab=VDDD}
C {iopin.sym} 0 -240 0 0 {name=p3 lab=VSS}
C {ipin.sym} 0 -210 0 0 {name=p4 lab=IN}
C {opin.sym} 0 -180 0 0 {name=p5 lab=OUT}
C {opin.sym} 0 -150 0 0 {name=p6 lab=OUTB}
T {OUT follows IN, OUTB is its complement, both 0 to VDDA. Every node swings rail to rail, so the static current is leakage only.} 200 -300 0 0 0.2 0.2 {}

T {INPUT INVERTER, VDDD} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 40 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 70 0 1 {name=l3 lab=in_b}
C {lab_pin.sym} 20 40 0 1 {name=l4 lab=VDDD}
T {drives one pull-down gate only} 100 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=in_b}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}

T {CROSS-COUPLED LATCH, VDDA} 800 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 40 0 0 {name=M3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 10 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 780 40 0 0 {name=l10 lab=latch}
C {lab_pin.sym} 820 70 0 1 {name=l11 lab=latch_b}
C {lab_pin.sym} 820 40 0 1 {name=l12 lab=VDDA}
T {weak load: at ss, -20 C, VDDA 3.6 V its full-VSG current is a third of the pull-down's at 1.08 V gate drive} 900 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=M4 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 780 200 0 0 {name=l14 lab=latch_b}
C {lab_pin.sym} 820 230 0 1 {name=l15 lab=latch}
C {lab_pin.sym} 820 200 0 1 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 360 0 0 {name=M5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l17 lab=latch_b}
C {lab_pin.sym} 780 360 0 0 {name=l18 lab=IN}
C {lab_pin.sym} 820 390 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 820 360 0 1 {name=l20 lab=VSS}
T {thick oxide on a 1.08-1.32 V gate: 30x the W/L of the load, so that it wins at every corner} 900 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 520 0 0 {name=M6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l21 lab=latch}
C {lab_pin.sym} 780 520 0 0 {name=l22 lab=in_b}
C {lab_pin.sym} 820 550 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 820 520 0 1 {name=l24 lab=VSS}

T {OUTPUT BUFFERS, VDDA} 1600 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 40 0 0 {name=M7 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 10 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 1580 40 0 0 {name=l26 lab=latch_b}
C {lab_pin.sym} 1620 70 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 1620 40 0 1 {name=l28 lab=VDDA}
T {buffers keep the 50 fF switch gates off the latch: about 1 ns edges} 1700 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 1580 200 0 0 {name=l30 lab=latch_b}
C {lab_pin.sym} 1620 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1620 200 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 360 0 0 {name=M9 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 1580 360 0 0 {name=l34 lab=latch}
C {lab_pin.sym} 1620 390 0 1 {name=l35 lab=OUTB}
C {lab_pin.sym} 1620 360 0 1 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 520 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l37 lab=OUTB}
C {lab_pin.sym} 1580 520 0 0 {name=l38 lab=latch}
C {lab_pin.sym} 1620 550 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1620 520 0 1 {name=l40 lab=VSS}
