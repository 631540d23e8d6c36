v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE LOOP OTA, STAGE 1} 0 -360 0 0 0.4 0.4 {}
T {Stage 2 is the pass PMOS in limos_bias. Indirect (cascode) compensation: Cc runs from VTOP into XO, the source of the output leg's NMOS cascode, so VBP (which follows VDDA above crossover) no longer carries VDDA onto VTOP.} 0 -320 0 0 0.2 0.2 {}
C {iopin.sym} 0 -260 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 0 -240 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -220 0 0 {name=p3 lab=VREF}
C {ipin.sym} 0 -200 0 0 {name=p4 lab=FB}
C {opin.sym} 0 -180 0 0 {name=p5 lab=VBP}
C {iopin.sym} 0 -160 0 0 {name=p6 lab=VTOP}
C {ipin.sym} 0 -140 0 0 {name=p7 lab=VBN}
C {ipin.sym} 0 -120 0 0 {name=p8 lab=VBNC}
T {INPUT PAIR} 200 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=XD}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=FB}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {FB on the diode side: FB up raises VBP, so the pass device closes negative feedback. L=2u for offset} 260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l5 lab=XO}
C {lab_pin.sym} 180 200 0 0 {name=l6 lab=VREF}
C {lab_pin.sym} 220 230 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 220 200 0 1 {name=l8 lab=VSS}
T {matched to M1} 260 190 0 0 0.2 0.2 {}
T {CASCODES} 200 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 440 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 410 0 1 {name=l25 lab=ND}
C {lab_pin.sym} 180 440 0 0 {name=l26 lab=VBNC}
C {lab_pin.sym} 220 470 0 1 {name=l27 lab=XD}
C {lab_pin.sym} 220 440 0 1 {name=l28 lab=VSS}
T {diode-side twin of M7: M1 and M2 see the same VDS, so the pair keeps no systematic offset} 260 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 640 0 0 {name=M7 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 610 0 1 {name=l29 lab=VBP}
C {lab_pin.sym} 180 640 0 0 {name=l30 lab=VBNC}
C {lab_pin.sym} 220 670 0 1 {name=l31 lab=XO}
C {lab_pin.sym} 220 640 0 1 {name=l32 lab=VSS}
T {output-leg cascode: XO is a low-impedance node (1/gm, about 80 kOhm) on a VSS-referred gate, VBNC; VBNC about 1.8-2.1 V keeps M2 0.5 V of VDS and M7 0.9 V at slow} 260 630 0 0 0.2 0.2 {}
T {MIRROR LOAD} 800 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M3 l=5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ND}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=ND}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VDDA}
T {the unit's W/L (0.6) at half the tail current: ND sits at VBP, the unit's VSG. L=5u, not 10u: a quarter of the gate area on ND moves the mirror's pole-zero pair up and adds 7 deg of phase margin} 860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=M4 l=5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 780 200 0 0 {name=l14 lab=ND}
C {lab_pin.sym} 820 230 0 1 {name=l15 lab=VBP}
C {lab_pin.sym} 820 200 0 1 {name=l16 lab=VDDA}
T {TAIL} 800 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 440 0 0 {name=M5 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 410 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 780 440 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 820 470 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 820 440 0 1 {name=l20 lab=VSS}
T {2x the VBN diode in limos_bias: about 0.9 uA. VTOP slews at this current over Cc (0.37 V/us), which sets the start-up time} 860 430 0 0 0.2 0.2 {}
T {COMPENSATION} 1400 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l21 lab=VTOP}
C {lab_pin.sym} 1400 30 0 1 {name=l22 lab=CZ}
T {Cc 2.4 pF: the VTOP pole splits from VBP through the cascode; phase margin 60 to 67 deg at the five corners with the comparator's VBP load of today (it rises as that load shrinks)} 1460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=R1 w=0.5e-6 l=192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 170 0 1 {name=l23 lab=CZ}
C {lab_pin.sym} 1400 230 0 1 {name=l24 lab=XO}
T {about 100 kOhm in series with Cc, near 1/gm of the cascode: its zero (660 kHz) adds 2 to 6 deg} 1460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 400 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 370 0 1 {name=l33 lab=VTOP}
C {lab_pin.sym} 1400 430 0 1 {name=l34 lab=VSS}
T {0.6 pF on VTOP: holds VTOP against the junction and overlap capacitance to VDDA above crossover, where XO no longer is a low impedance (VTOP/VDDA about -26 dB at 1-10 MHz); 1.35 pF took 16 deg of phase margin for 0.9 dB of VSENSE rejection} 1460 390 0 0 0.2 0.2 {}
