v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -240 0 0 {name=p1 lab=VDDD}
C {iopin.sym} 0 -210 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -180 0 0 {name=p3 lab=IN}
C {opin.sym} 0 -150 0 0 {name=p4 lab=OUT}
T {Thick-oxide inverter on VDDD: IN may sit above VDDD (comparator clamp level or VDDA), which only turns the PMOS harder off.} 200 -240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=OUT}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDD}
T {only 0.2-0.3 V above |Vth| at 1.08 V and -20 C: 2 um still gives 1.2-1.9 ns edges into 10 fF; static trip 0.55-0.71 V over the corners} 100 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=VSS}
T {gate driven to 1.6 V or more: small, to keep the load on the comparator output low} 100 140 0 0 0.2 0.2 {}
