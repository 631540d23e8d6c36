v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE LOOP OTA, STAGE 1} 0 -360 0 0 0.4 0.4 {}
T {Stage 2 is the pass PMOS in limos_bias; the Miller network closes the loop from VBP to VTOP.} 0 -320 0 0 0.2 0.2 {}
C {iopin.sym} 0 -260 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 0 -240 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -220 0 0 {name=p3 lab=VREF}
C {ipin.sym} 0 -200 0 0 {name=p4 lab=FB}
C {opin.sym} 0 -180 0 0 {name=p5 lab=VBP}
C {iopin.sym} 0 -160 0 0 {name=p6 lab=VTOP}
C {ipin.sym} 0 -140 0 0 {name=p7 lab=VBN}
T {INPUT PAIR} 200 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=ND}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=FB}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {FB on the diode side: FB up raises VBP, so the pass device closes negative feedback. L=2u for offset} 260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l5 lab=VBP}
C {lab_pin.sym} 180 200 0 0 {name=l6 lab=VREF}
C {lab_pin.sym} 220 230 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 220 200 0 1 {name=l8 lab=VSS}
T {matched to M1} 260 190 0 0 0.2 0.2 {}
T {MIRROR LOAD} 800 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M3 l=10u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ND}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=ND}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VDDA}
T {unit mirror PMOS at half the tail current: VBP sits at the unit's own VSG, so the loop has no systematic offset} 860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=M4 l=10u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 780 200 0 0 {name=l14 lab=ND}
C {lab_pin.sym} 820 230 0 1 {name=l15 lab=VBP}
C {lab_pin.sym} 820 200 0 1 {name=l16 lab=VDDA}
T {TAIL} 200 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 440 0 0 {name=M5 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 410 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 180 440 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 220 470 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 440 0 1 {name=l20 lab=VSS}
T {2x the VBN diode in limos_bias: about 0.9 uA} 260 430 0 0 0.2 0.2 {}
T {MILLER NETWORK} 800 320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 440 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=l21 lab=VBP}
C {lab_pin.sym} 800 470 0 1 {name=l22 lab=CZ}
T {1.35 pF: with the nulling resistor, phase margin 65 to 71 deg at the three corners with the comparator on VBP} 860 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=R1 w=0.5e-6 l=300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 1 {name=l23 lab=CZ}
C {lab_pin.sym} 800 630 0 1 {name=l24 lab=VTOP}
T {about 156 kOhm nulling resistor, well above 1/gm of the pass device: turns the right-half-plane zero into a left-half-plane one below the second pole} 860 590 0 0 0.2 0.2 {}
