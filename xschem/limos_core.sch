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
C {ipin.sym} 0 -80 0 0 {name=p10 lab=FS0_HV}
C {ipin.sym} 0 -60 0 0 {name=p11 lab=FS1_HV}
C {ipin.sym} 0 -40 0 0 {name=p12 lab=FS2_HV}
C {ipin.sym} 0 -20 0 0 {name=p13 lab=FS3_HV}
C {ipin.sym} 0 -10 0 0 {name=p16 lab=PT0_HVB}
C {ipin.sym} 0 -5 0 0 {name=p17 lab=PT1_HVB}
C {opin.sym} 0 0 0 0 {name=p14 lab=VSENSE}
C {opin.sym} 0 20 0 0 {name=p15 lab=VRAMP}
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
C {sg13g2_pr/isolbox.sym} 700 300 0 0 {name=B1 model=isolbox l=8.6u w=15.6u spiceprefix=X}
C {lab_pin.sym} 700 240 0 1 {name=l13 lab=N2}
C {lab_pin.sym} 700 300 0 1 {name=l14 lab=VTOP}
C {lab_pin.sym} 700 360 0 1 {name=l15 lab=VSS}
T {isolation n-wells on VTOP, a quiet node: on VDDA their junction to the p-well coupled VDDA into N2 and VSENSE (1.7 instead of 16.5 dB of rejection). VTOP stays above -10 mV at start-up at every corner (the isolbox model is for reverse bias only)} 760 290 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 700 500 0 0 {name=B2 model=isolbox l=8.6u w=15.6u spiceprefix=X}
C {lab_pin.sym} 700 440 0 1 {name=l16 lab=VSENSE}
C {lab_pin.sym} 700 500 0 1 {name=l17 lab=VTOP}
C {lab_pin.sym} 700 560 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 700 0 0 {name=M4 l=8u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l19 lab=VSENSE}
C {lab_pin.sym} 180 700 0 0 {name=l20 lab=VBN_SINK}
C {lab_pin.sym} 220 730 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 220 700 0 1 {name=l22 lab=VSS}
T {sink, 1/5 of its diode M6: weak inversion, saturated from about 0.1 V. 4u/8u fingers, two of the twelve in the middle of the unit} 260 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 900 0 0 {name=M6 l=8u w=40u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l301 lab=VBN_SINK}
C {lab_pin.sym} 180 900 0 0 {name=l302 lab=VBN_SINK}
C {lab_pin.sym} 220 930 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 220 900 0 1 {name=l304 lab=VSS}
T {sink diode, fed one unit current from limos_bias: ten 4u/8u fingers around the sink's two. Sink and diode are 384 um2, so VSENSE(-20 C) keeps its headroom over the pedestal under mismatch} 260 890 0 0 0.2 0.2 {}
T {RAMP MIRROR: FOUR MATCHED UNITS} 1400 -20 0 0 0.3 0.3 {}
T {Fine steers unit 1 to VRAMP, fast steers all four: slope ratio 4 by matching (DR9). Each unit its own instance for its own mismatch draw.} 1400 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 100 0 0 {name=MU1A l=14u w=4.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 1380 100 0 0 {name=l24 lab=VBP}
C {lab_pin.sym} 1420 130 0 1 {name=l25 lab=U1}
C {lab_pin.sym} 1420 100 0 1 {name=l26 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 100 0 0 {name=MU1B l=14u w=4.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l501 lab=VDDA}
C {lab_pin.sym} 1580 100 0 0 {name=l502 lab=VBP}
C {lab_pin.sym} 1620 130 0 1 {name=l503 lab=U1}
C {lab_pin.sym} 1620 100 0 1 {name=l504 lab=VDDA}
T {each unit two halves of 4.2u/14u, 118 um2 in all, drawn apart in common-centroid order with dummies: sigma of the ratio about 0.2%} 1460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 200 0 0 {name=MK1 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l27 lab=U1}
C {lab_pin.sym} 1380 200 0 0 {name=l28 lab=VBPC}
C {lab_pin.sym} 1420 230 0 1 {name=l29 lab=K1}
C {lab_pin.sym} 1420 200 0 1 {name=l30 lab=VDDA}
T {cascode: Rout above 1 GOhm for the ramp INL (DR5)} 1460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 400 0 0 {name=MU2A l=14u w=4.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 1380 400 0 0 {name=l32 lab=VBP}
C {lab_pin.sym} 1420 430 0 1 {name=l33 lab=U2}
C {lab_pin.sym} 1420 400 0 1 {name=l34 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 400 0 0 {name=MU2B l=14u w=4.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l505 lab=VDDA}
C {lab_pin.sym} 1580 400 0 0 {name=l506 lab=VBP}
C {lab_pin.sym} 1620 430 0 1 {name=l507 lab=U2}
C {lab_pin.sym} 1620 400 0 1 {name=l508 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 500 0 0 {name=MK2 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l35 lab=U2}
C {lab_pin.sym} 1380 500 0 0 {name=l36 lab=VBPC}
C {lab_pin.sym} 1420 530 0 1 {name=l37 lab=K2}
C {lab_pin.sym} 1420 500 0 1 {name=l38 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 700 0 0 {name=MU3A l=14u w=4.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 1380 700 0 0 {name=l40 lab=VBP}
C {lab_pin.sym} 1420 730 0 1 {name=l41 lab=U3}
C {lab_pin.sym} 1420 700 0 1 {name=l42 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 700 0 0 {name=MU3B l=14u w=4.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 1 {name=l509 lab=VDDA}
C {lab_pin.sym} 1580 700 0 0 {name=l510 lab=VBP}
C {lab_pin.sym} 1620 730 0 1 {name=l511 lab=U3}
C {lab_pin.sym} 1620 700 0 1 {name=l512 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 800 0 0 {name=MK3 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l43 lab=U3}
C {lab_pin.sym} 1380 800 0 0 {name=l44 lab=VBPC}
C {lab_pin.sym} 1420 830 0 1 {name=l45 lab=K3}
C {lab_pin.sym} 1420 800 0 1 {name=l46 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1000 0 0 {name=MU4A l=14u w=4.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l47 lab=VDDA}
C {lab_pin.sym} 1380 1000 0 0 {name=l48 lab=VBP}
C {lab_pin.sym} 1420 1030 0 1 {name=l49 lab=U4}
C {lab_pin.sym} 1420 1000 0 1 {name=l50 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1000 0 0 {name=MU4B l=14u w=4.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l513 lab=VDDA}
C {lab_pin.sym} 1580 1000 0 0 {name=l514 lab=VBP}
C {lab_pin.sym} 1620 1030 0 1 {name=l515 lab=U4}
C {lab_pin.sym} 1620 1000 0 1 {name=l516 lab=VDDA}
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
C {lab_pin.sym} 2320 530 0 1 {name=l65 lab=BOT}
C {lab_pin.sym} 2320 500 0 1 {name=l66 lab=VDDA}
T {dump, on in fine: into BOT, so that the pedestal carries four units in both ranges} 2360 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 800 0 0 {name=MS3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l67 lab=K3}
C {lab_pin.sym} 1980 800 0 0 {name=l68 lab=RANGE_HVB}
C {lab_pin.sym} 2020 830 0 1 {name=l69 lab=VRAMP}
C {lab_pin.sym} 2020 800 0 1 {name=l70 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 800 0 0 {name=MD3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 770 0 1 {name=l71 lab=K3}
C {lab_pin.sym} 2280 800 0 0 {name=l72 lab=RANGE_HV}
C {lab_pin.sym} 2320 830 0 1 {name=l73 lab=BOT}
C {lab_pin.sym} 2320 800 0 1 {name=l74 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1100 0 0 {name=MS4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 1 {name=l75 lab=K4}
C {lab_pin.sym} 1980 1100 0 0 {name=l76 lab=RANGE_HVB}
C {lab_pin.sym} 2020 1130 0 1 {name=l77 lab=VRAMP}
C {lab_pin.sym} 2020 1100 0 1 {name=l78 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1100 0 0 {name=MD4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1070 0 1 {name=l79 lab=K4}
C {lab_pin.sym} 2280 1100 0 0 {name=l80 lab=RANGE_HV}
C {lab_pin.sym} 2320 1130 0 1 {name=l81 lab=BOT}
C {lab_pin.sym} 2320 1100 0 1 {name=l82 lab=VDDA}
T {RAMP CAPACITOR, FULL-SCALE TRIM AND RESET} 2800 -20 0 0 0.3 0.3 {}
T {26 equal 30 x 30 um units, top plates on VRAMP. 11 fixed units on BOT; FSTRIM adds 1, 2, 4 and 8 units through bottom-plate switches: 14.9 to 35.3 pF, 9% step at the smallest C.} 2800 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 200 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 170 0 1 {name=l201 lab=VRAMP}
C {lab_pin.sym} 2800 230 0 1 {name=l202 lab=BOT}
T {fixed} 2840 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 200 0 0 {name=C2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 170 0 1 {name=l203 lab=VRAMP}
C {lab_pin.sym} 3000 230 0 1 {name=l204 lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3200 200 0 0 {name=C3 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 170 0 1 {name=l205 lab=VRAMP}
C {lab_pin.sym} 3200 230 0 1 {name=l206 lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3400 200 0 0 {name=C4 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3400 170 0 1 {name=l207 lab=VRAMP}
C {lab_pin.sym} 3400 230 0 1 {name=l208 lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3600 200 0 0 {name=C5 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 170 0 1 {name=l209 lab=VRAMP}
C {lab_pin.sym} 3600 230 0 1 {name=l210 lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3800 200 0 0 {name=C6 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3800 170 0 1 {name=l211 lab=VRAMP}
C {lab_pin.sym} 3800 230 0 1 {name=l212 lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 4000 200 0 0 {name=C7 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4000 170 0 1 {name=l213 lab=VRAMP}
C {lab_pin.sym} 4000 230 0 1 {name=l214 lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 4200 200 0 0 {name=C8 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4200 170 0 1 {name=l215 lab=VRAMP}
C {lab_pin.sym} 4200 230 0 1 {name=l216 lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 4400 200 0 0 {name=C9 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4400 170 0 1 {name=l217 lab=VRAMP}
C {lab_pin.sym} 4400 230 0 1 {name=l218 lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 4600 200 0 0 {name=C10 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4600 170 0 1 {name=l219 lab=VRAMP}
C {lab_pin.sym} 4600 230 0 1 {name=l220 lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 4800 200 0 0 {name=C11 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4800 170 0 1 {name=l221 lab=VRAMP}
C {lab_pin.sym} 4800 230 0 1 {name=l222 lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 5000 200 0 0 {name=C12 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5000 170 0 1 {name=l223 lab=VRAMP}
C {lab_pin.sym} 5000 230 0 1 {name=l224 lab=T0}
T {trim bit 0} 5040 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5200 200 0 0 {name=C13 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5200 170 0 1 {name=l225 lab=VRAMP}
C {lab_pin.sym} 5200 230 0 1 {name=l226 lab=T1}
T {trim bit 1} 5240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 400 0 0 {name=C14 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 370 0 1 {name=l227 lab=VRAMP}
C {lab_pin.sym} 2800 430 0 1 {name=l228 lab=T1}
C {sg13g2_pr/cap_cmim.sym} 3000 400 0 0 {name=C15 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 370 0 1 {name=l229 lab=VRAMP}
C {lab_pin.sym} 3000 430 0 1 {name=l230 lab=T2}
T {trim bit 2} 3040 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 400 0 0 {name=C16 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 370 0 1 {name=l231 lab=VRAMP}
C {lab_pin.sym} 3200 430 0 1 {name=l232 lab=T2}
C {sg13g2_pr/cap_cmim.sym} 3400 400 0 0 {name=C17 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3400 370 0 1 {name=l233 lab=VRAMP}
C {lab_pin.sym} 3400 430 0 1 {name=l234 lab=T2}
C {sg13g2_pr/cap_cmim.sym} 3600 400 0 0 {name=C18 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 370 0 1 {name=l235 lab=VRAMP}
C {lab_pin.sym} 3600 430 0 1 {name=l236 lab=T2}
C {sg13g2_pr/cap_cmim.sym} 3800 400 0 0 {name=C19 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3800 370 0 1 {name=l237 lab=VRAMP}
C {lab_pin.sym} 3800 430 0 1 {name=l238 lab=T3}
T {trim bit 3} 3840 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 400 0 0 {name=C20 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4000 370 0 1 {name=l239 lab=VRAMP}
C {lab_pin.sym} 4000 430 0 1 {name=l240 lab=T3}
C {sg13g2_pr/cap_cmim.sym} 4200 400 0 0 {name=C21 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4200 370 0 1 {name=l241 lab=VRAMP}
C {lab_pin.sym} 4200 430 0 1 {name=l242 lab=T3}
C {sg13g2_pr/cap_cmim.sym} 4400 400 0 0 {name=C22 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4400 370 0 1 {name=l243 lab=VRAMP}
C {lab_pin.sym} 4400 430 0 1 {name=l244 lab=T3}
C {sg13g2_pr/cap_cmim.sym} 4600 400 0 0 {name=C23 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4600 370 0 1 {name=l245 lab=VRAMP}
C {lab_pin.sym} 4600 430 0 1 {name=l246 lab=T3}
C {sg13g2_pr/cap_cmim.sym} 4800 400 0 0 {name=C24 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4800 370 0 1 {name=l247 lab=VRAMP}
C {lab_pin.sym} 4800 430 0 1 {name=l248 lab=T3}
C {sg13g2_pr/cap_cmim.sym} 5000 400 0 0 {name=C25 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5000 370 0 1 {name=l249 lab=VRAMP}
C {lab_pin.sym} 5000 430 0 1 {name=l250 lab=T3}
C {sg13g2_pr/cap_cmim.sym} 5200 400 0 0 {name=C26 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5200 370 0 1 {name=l251 lab=VRAMP}
C {lab_pin.sym} 5200 430 0 1 {name=l252 lab=T3}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 800 0 0 {name=MT0 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 770 0 1 {name=l253 lab=T0}
C {lab_pin.sym} 2780 800 0 0 {name=l254 lab=FS0_HV}
C {lab_pin.sym} 2820 830 0 1 {name=l255 lab=BOT}
C {lab_pin.sym} 2820 800 0 1 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 800 0 0 {name=MT1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 770 0 1 {name=l257 lab=T1}
C {lab_pin.sym} 3080 800 0 0 {name=l258 lab=FS1_HV}
C {lab_pin.sym} 3120 830 0 1 {name=l259 lab=BOT}
C {lab_pin.sym} 3120 800 0 1 {name=l260 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 800 0 0 {name=MT2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 770 0 1 {name=l261 lab=T2}
C {lab_pin.sym} 3380 800 0 0 {name=l262 lab=FS2_HV}
C {lab_pin.sym} 3420 830 0 1 {name=l263 lab=BOT}
C {lab_pin.sym} 3420 800 0 1 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 800 0 0 {name=MT3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 770 0 1 {name=l265 lab=T3}
C {lab_pin.sym} 3680 800 0 0 {name=l266 lab=FS3_HV}
C {lab_pin.sym} 3720 830 0 1 {name=l267 lab=BOT}
C {lab_pin.sym} 3720 800 0 1 {name=l268 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 950 0 0 {name=MR0 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 920 0 1 {name=l401 lab=T0}
C {lab_pin.sym} 2780 950 0 0 {name=l402 lab=RST_HV}
C {lab_pin.sym} 2820 980 0 1 {name=l403 lab=BOT}
C {lab_pin.sym} 2820 950 0 1 {name=l404 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 950 0 0 {name=MR1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 920 0 1 {name=l405 lab=T1}
C {lab_pin.sym} 3080 950 0 0 {name=l406 lab=RST_HV}
C {lab_pin.sym} 3120 980 0 1 {name=l407 lab=BOT}
C {lab_pin.sym} 3120 950 0 1 {name=l408 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 950 0 0 {name=MR2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 920 0 1 {name=l409 lab=T2}
C {lab_pin.sym} 3380 950 0 0 {name=l410 lab=RST_HV}
C {lab_pin.sym} 3420 980 0 1 {name=l411 lab=BOT}
C {lab_pin.sym} 3420 950 0 1 {name=l412 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 950 0 0 {name=MR3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 920 0 1 {name=l413 lab=T3}
C {lab_pin.sym} 3680 950 0 0 {name=l414 lab=RST_HV}
C {lab_pin.sym} 3720 980 0 1 {name=l415 lab=BOT}
C {lab_pin.sym} 3720 950 0 1 {name=l416 lab=VSS}
T {plate reset: every group's bottom plate on BOT while RST_HV is high, so an off group starts each ramp at the pedestal whatever VRAMP did before (power-up with VRAMP at VDDA)} 2800 1020 0 0 0.2 0.2 {}
T {small and long: the offset I Ron (Ct/C)^2 is at most about 1 mV and moves 0.05 LSB over temperature, while the off leakage, which reaches VRAMP through a floating plate, stays inside the ramp leakage budget (ramp leak_pct)} 2800 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1100 0 0 {name=M5 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1070 0 1 {name=l269 lab=VRAMP}
C {lab_pin.sym} 2780 1100 0 0 {name=l270 lab=RST_HV}
C {lab_pin.sym} 2820 1130 0 1 {name=l271 lab=BOT}
C {lab_pin.sym} 2820 1100 0 1 {name=l272 lab=VSS}
T {reset: shorts VRAMP to BOT, so the plates discharge into each other and never through Rp, and VRAMP sits at the pedestal while the logic reads the comparator in the last reset clock (DR7). A few kOhm clears 35 pF within the 32 reset clocks; L=1u keeps the 120 C leakage near 10 pA (DR12)} 2860 1090 0 0 0.2 0.2 {}
T {PEDESTAL} 2800 1300 0 0 0.3 0.3 {}
T {Four unit currents (one ramp and three dumps in fine, four ramps in fast) flow through Rp, so VPED = 4 Iu Rp = VREF Rp / (2 Rb): a ratio of resistors of the string's own mix, about 0.1 V and free of the string's TC.} 2800 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2800 1450 0 0 {name=R1 w=0.5e-6 l=13.9e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1420 0 1 {name=l277 lab=BOT}
C {lab_pin.sym} 2800 1480 0 1 {name=l278 lab=PA}
T {Rp, rhigh part: a fifth of Rb's} 2860 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 1600 0 0 {name=R2 w=0.5e-6 l=60.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1570 0 1 {name=l279 lab=PA}
C {lab_pin.sym} 2800 1630 0 1 {name=l280 lab=PB1}
T {Rp, rppd part: a fifth of Rb's} 2860 1590 0 0 0.2 0.2 {}
T {PEDESTAL TAPS} 3400 1300 0 0 0.3 0.3 {}
T {PTAP[1:0], static and chosen with FSTRIM, adds 0 to 3 steps of about 30 mV below Rp, of the same mix, so VPED stays free of the string's TC. A high pedestal takes the cold codes down where the sensor's offset is large (ff devices), so that a larger capacitor keeps half the codes for the span; a switch shorts each segment while its bit is 0.} 3400 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3400 1450 0 0 {name=R3 w=0.5e-6 l=3.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 1420 0 1 {name=l501 lab=PB1}
C {lab_pin.sym} 3400 1480 0 1 {name=l502 lab=PC1}
T {tap 1, rhigh part: 11.7 kOhm} 3460 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3400 1600 0 0 {name=R4 w=0.5e-6 l=14.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 1570 0 1 {name=l503 lab=PC1}
C {lab_pin.sym} 3400 1630 0 1 {name=l504 lab=PB2}
T {tap 1, rppd part: 7.6 kOhm; 19.2 kOhm is 30 mV at four unit currents, so that three steps take about 16 codes off a fast conversion at the smallest capacitor} 3460 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 1500 0 0 {name=MP0 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 1470 0 1 {name=l505 lab=PB1}
C {lab_pin.sym} 3680 1500 0 0 {name=l506 lab=PT0_HVB}
C {lab_pin.sym} 3720 1530 0 1 {name=l507 lab=PB2}
C {lab_pin.sym} 3720 1500 0 1 {name=l508 lab=VSS}
T {wide: about 300 Ohm at full gate drive, under 1 mV at 1.6 uA} 3760 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3400 1750 0 0 {name=R5 w=0.5e-6 l=7.1e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 1720 0 1 {name=l509 lab=PB2}
C {lab_pin.sym} 3400 1780 0 1 {name=l510 lab=PC2}
T {tap 2, rhigh part: 23.3 kOhm} 3460 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3400 1900 0 0 {name=R6 w=0.5e-6 l=29.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 1870 0 1 {name=l511 lab=PC2}
C {lab_pin.sym} 3400 1930 0 1 {name=l512 lab=VSS}
T {tap 2, rppd part: 15.1 kOhm} 3460 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 1800 0 0 {name=MP1 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 1770 0 1 {name=l513 lab=PB2}
C {lab_pin.sym} 3680 1800 0 0 {name=l514 lab=PT1_HVB}
C {lab_pin.sym} 3720 1830 0 1 {name=l515 lab=VSS}
C {lab_pin.sym} 3720 1800 0 1 {name=l516 lab=VSS}
