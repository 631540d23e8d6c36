v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {SENSOR STACK, RAMP MIRROR AND RAMP CAPACITOR} 0 -360 0 0 0.4 0.4 {}
T {VSENSE = VTOP - VSG(P) - VGS(N1) - VGS(N2) rises with temperature; every stack body is on its own source (DR1).} 0 -320 0 0 0.2 0.2 {}
C {iopin.sym} 0 -260 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 0 -240 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 -220 0 0 {name=p3 lab=VTOP}
C {ipin.sym} 0 -200 0 0 {name=p4 lab=VBP}
C {ipin.sym} 0 -180 0 0 {name=p5 lab=VBPC}
C {ipin.sym} 0 -160 0 0 {name=p6 lab=VBN_SINK}
C {ipin.sym} 0 -140 0 0 {name=p7 lab=RST_HV}
C {ipin.sym} 0 -120 0 0 {name=p8 lab=RANGE_HV}
C {ipin.sym} 0 -100 0 0 {name=p9 lab=RANGE_HVB}
C {opin.sym} 0 -80 0 0 {name=p10 lab=VSENSE}
C {opin.sym} 0 -60 0 0 {name=p11 lab=VRAMP}
T {STACK} 200 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=M1 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=VTOP}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=N1}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=N1}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=VTOP}
T {W/L 20: deep weak inversion at 90 nA; own n-well on VTOP} 260 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=M2 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l5 lab=N1}
C {lab_pin.sym} 180 300 0 0 {name=l6 lab=N1}
C {lab_pin.sym} 220 330 0 1 {name=l7 lab=N2}
C {lab_pin.sym} 220 300 0 1 {name=l8 lab=N2}
T {W/L 20, body on source in isolbox B1} 260 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 500 0 0 {name=M3 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l9 lab=N2}
C {lab_pin.sym} 180 500 0 0 {name=l10 lab=N2}
C {lab_pin.sym} 220 530 0 1 {name=l11 lab=VSENSE}
C {lab_pin.sym} 220 500 0 1 {name=l12 lab=VSENSE}
T {W/L 20, body on source in isolbox B2} 260 490 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 700 300 0 0 {name=B1 model=isolbox l=10u w=10u spiceprefix=X}
C {lab_pin.sym} 700 240 0 1 {name=l13 lab=N2}
C {lab_pin.sym} 700 300 0 1 {name=l14 lab=VDDA}
C {lab_pin.sym} 700 360 0 1 {name=l15 lab=VSS}
T {isolation n-well on VDDA: on VTOP it is pulled below VSS through the Miller network at start-up} 760 290 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 700 500 0 0 {name=B2 model=isolbox l=10u w=10u spiceprefix=X}
C {lab_pin.sym} 700 440 0 1 {name=l16 lab=VSENSE}
C {lab_pin.sym} 700 500 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 700 560 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 700 0 0 {name=M4 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l19 lab=VSENSE}
C {lab_pin.sym} 180 700 0 0 {name=l20 lab=VBN_SINK}
C {lab_pin.sym} 220 730 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 220 700 0 1 {name=l22 lab=VSS}
T {sink, 1/5 of the VBN_SINK diode: weak inversion, saturated from about 0.1 V} 260 690 0 0 0.2 0.2 {}
T {RAMP MIRROR: FOUR MATCHED UNITS} 1400 -20 0 0 0.3 0.3 {}
T {Fine steers unit 1 to VRAMP, fast steers all four: slope ratio 4 by matching (DR9). Each unit its own instance for its own mismatch draw.} 1400 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 100 0 0 {name=MU1 l=10u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 1380 100 0 0 {name=l24 lab=VBP}
C {lab_pin.sym} 1420 130 0 1 {name=l25 lab=U1}
C {lab_pin.sym} 1420 100 0 1 {name=l26 lab=VDDA}
T {60 um2 a unit: sigma of the ratio below 0.3%} 1460 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 200 0 0 {name=MK1 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l27 lab=U1}
C {lab_pin.sym} 1380 200 0 0 {name=l28 lab=VBPC}
C {lab_pin.sym} 1420 230 0 1 {name=l29 lab=K1}
C {lab_pin.sym} 1420 200 0 1 {name=l30 lab=VDDA}
T {cascode: Rout above 1 GOhm for the ramp INL (DR5)} 1460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 400 0 0 {name=MU2 l=10u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 1380 400 0 0 {name=l32 lab=VBP}
C {lab_pin.sym} 1420 430 0 1 {name=l33 lab=U2}
C {lab_pin.sym} 1420 400 0 1 {name=l34 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 500 0 0 {name=MK2 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l35 lab=U2}
C {lab_pin.sym} 1380 500 0 0 {name=l36 lab=VBPC}
C {lab_pin.sym} 1420 530 0 1 {name=l37 lab=K2}
C {lab_pin.sym} 1420 500 0 1 {name=l38 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 700 0 0 {name=MU3 l=10u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 1380 700 0 0 {name=l40 lab=VBP}
C {lab_pin.sym} 1420 730 0 1 {name=l41 lab=U3}
C {lab_pin.sym} 1420 700 0 1 {name=l42 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 800 0 0 {name=MK3 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l43 lab=U3}
C {lab_pin.sym} 1380 800 0 0 {name=l44 lab=VBPC}
C {lab_pin.sym} 1420 830 0 1 {name=l45 lab=K3}
C {lab_pin.sym} 1420 800 0 1 {name=l46 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1000 0 0 {name=MU4 l=10u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l47 lab=VDDA}
C {lab_pin.sym} 1380 1000 0 0 {name=l48 lab=VBP}
C {lab_pin.sym} 1420 1030 0 1 {name=l49 lab=U4}
C {lab_pin.sym} 1420 1000 0 1 {name=l50 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1100 0 0 {name=MK4 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 1 {name=l51 lab=U4}
C {lab_pin.sym} 1380 1100 0 0 {name=l52 lab=VBPC}
C {lab_pin.sym} 1420 1130 0 1 {name=l53 lab=K4}
C {lab_pin.sym} 1420 1100 0 1 {name=l54 lab=VDDA}
T {STEERING} 2000 -20 0 0 0.3 0.3 {}
T {Switches sit after the cascodes, so their drop does not reach the units. Unit 1 passes an always-on twin for equal VDS.} 2000 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 200 0 0 {name=MS1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l55 lab=K1}
C {lab_pin.sym} 1980 200 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 2020 230 0 1 {name=l57 lab=VRAMP}
C {lab_pin.sym} 2020 200 0 1 {name=l58 lab=VDDA}
T {always on} 2060 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 500 0 0 {name=MS2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l59 lab=K2}
C {lab_pin.sym} 1980 500 0 0 {name=l60 lab=RANGE_HVB}
C {lab_pin.sym} 2020 530 0 1 {name=l61 lab=VRAMP}
C {lab_pin.sym} 2020 500 0 1 {name=l62 lab=VDDA}
T {on in fast} 2060 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 500 0 0 {name=MD2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 470 0 1 {name=l63 lab=K2}
C {lab_pin.sym} 2280 500 0 0 {name=l64 lab=RANGE_HV}
C {lab_pin.sym} 2320 530 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 2320 500 0 1 {name=l66 lab=VDDA}
T {dump, on in fine} 2360 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 800 0 0 {name=MS3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l67 lab=K3}
C {lab_pin.sym} 1980 800 0 0 {name=l68 lab=RANGE_HVB}
C {lab_pin.sym} 2020 830 0 1 {name=l69 lab=VRAMP}
C {lab_pin.sym} 2020 800 0 1 {name=l70 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 800 0 0 {name=MD3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 770 0 1 {name=l71 lab=K3}
C {lab_pin.sym} 2280 800 0 0 {name=l72 lab=RANGE_HV}
C {lab_pin.sym} 2320 830 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 2320 800 0 1 {name=l74 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1100 0 0 {name=MS4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 1 {name=l75 lab=K4}
C {lab_pin.sym} 1980 1100 0 0 {name=l76 lab=RANGE_HVB}
C {lab_pin.sym} 2020 1130 0 1 {name=l77 lab=VRAMP}
C {lab_pin.sym} 2020 1100 0 1 {name=l78 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1100 0 0 {name=MD4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1070 0 1 {name=l79 lab=K4}
C {lab_pin.sym} 2280 1100 0 0 {name=l80 lab=RANGE_HV}
C {lab_pin.sym} 2320 1130 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 2320 1100 0 1 {name=l82 lab=VDDA}
T {RAMP CAPACITOR AND RESET} 2800 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2800 100 0 0 {name=C1 model=cap_cmim w=61e-6 l=61e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 70 0 1 {name=l83 lab=VRAMP}
C {lab_pin.sym} 2800 130 0 1 {name=l84 lab=VSS}
T {four 5.6 pF plates, 22.4 pF: fine full scale about 1 V at 27 C, 1.6x the span (DR3)} 2860 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 300 0 0 {name=C2 model=cap_cmim w=61e-6 l=61e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 270 0 1 {name=l85 lab=VRAMP}
C {lab_pin.sym} 2800 330 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2800 500 0 0 {name=C3 model=cap_cmim w=61e-6 l=61e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 470 0 1 {name=l87 lab=VRAMP}
C {lab_pin.sym} 2800 530 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2800 700 0 0 {name=C4 model=cap_cmim w=61e-6 l=61e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 670 0 1 {name=l89 lab=VRAMP}
C {lab_pin.sym} 2800 730 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 900 0 0 {name=M5 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 1 {name=l91 lab=VRAMP}
C {lab_pin.sym} 2780 900 0 0 {name=l92 lab=RST_HV}
C {lab_pin.sym} 2820 930 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 2820 900 0 1 {name=l94 lab=VSS}
T {reset: a few kOhm, clears 22 pF within the 32 reset clocks; L=1u keeps the 120 C leakage near 10 pA (DR12)} 2860 890 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS, UNTIL DRAWN} 3400 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 3400 100 0 0 {name=C5 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 3400 70 0 1 {name=l95 lab=VRAMP}
C {lab_pin.sym} 3400 130 0 1 {name=l96 lab=VSS}
T {VRAMP to the comparator} 3460 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3400 300 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3400 270 0 1 {name=l97 lab=VSENSE}
C {lab_pin.sym} 3400 330 0 1 {name=l98 lab=VSS}
T {VSENSE to the comparator} 3460 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3400 500 0 0 {name=C7 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 3400 470 0 1 {name=l99 lab=VBP}
C {lab_pin.sym} 3400 530 0 1 {name=l100 lab=VSS}
T {VBP across the mirror} 3460 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3400 700 0 0 {name=C8 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3400 670 0 1 {name=l101 lab=VBPC}
C {lab_pin.sym} 3400 730 0 1 {name=l102 lab=VSS}
T {VBPC across the mirror} 3460 690 0 0 0.2 0.2 {}
