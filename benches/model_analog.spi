* LIMOS analog part as the model's ramp and release runs drive it: RANGE held, the ramp released at 2 us.
* The logic holds the reset 32 clocks more after a START that changes RANGE, so a release sees RANGE settled
.param fs0={fstrim-2*floor(fstrim/2)} fs1={floor(fstrim/2)-2*floor(fstrim/4)}
.param fs2={floor(fstrim/4)-2*floor(fstrim/8)} fs3={floor(fstrim/8)-2*floor(fstrim/16)}
.param pt0={ptap-2*floor(ptap/2)} pt1={floor(ptap/2)-2*floor(ptap/4)}

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref_src 0 1.2
rref vref_src vref 1k

* ANALOG PART, COMPARATOR OUTPUT LOADED AS BY THE LOGIC
xana vdda vddd 0 vref rst range_in fstrim0 fstrim1 fstrim2 fstrim3 ptap0 ptap1 cmp limos_analog
ccmp cmp 0 10f
.nodeset v(xana.vbp)={vdd-0.9} v(xana.vbpc)={vdd-1.5} v(xana.vtop)=1.98 v(xana.fb)=1.2 v(xana.vbn)=0.65 v(xana.vbn_sink)=0.56
.nodeset v(xana.rst_hv)={vdd} v(xana.rst_hvb)=0 v(xana.range_hv)={range*vdd} v(xana.range_hvb)={vdd-range*vdd}
.nodeset v(xana.fs0_hv)={fs0*vdd} v(xana.fs0_hvb)={vdd-fs0*vdd} v(xana.fs1_hv)={fs1*vdd} v(xana.fs1_hvb)={vdd-fs1*vdd}
.nodeset v(xana.fs2_hv)={fs2*vdd} v(xana.fs2_hvb)={vdd-fs2*vdd} v(xana.fs3_hv)={fs3*vdd} v(xana.fs3_hvb)={vdd-fs3*vdd}
.nodeset v(xana.pt0_hv)={pt0*vdd} v(xana.pt0_hvb)={vdd-pt0*vdd} v(xana.pt1_hv)={pt1*vdd} v(xana.pt1_hvb)={vdd-pt1*vdd}

* 1.2 V CONTROLS THROUGH THE LOGIC'S OUTPUT RESISTANCE
vrst rst_src 0 pwl(0 {vddd} 2u {vddd} 2.001u 0)
vrange range_src 0 {range*vddd}
vfs0 fs0_src 0 {fs0*vddd}
vfs1 fs1_src 0 {fs1*vddd}
vfs2 fs2_src 0 {fs2*vddd}
vfs3 fs3_src 0 {fs3*vddd}
vpt0 pt0_src 0 {pt0*vddd}
vpt1 pt1_src 0 {pt1*vddd}
rrst rst_src rst 1k
rrange range_src range_in 1k
rfs0 fs0_src fstrim0 1k
rfs1 fs1_src fstrim1 1k
rfs2 fs2_src fstrim2 1k
rfs3 fs3_src fstrim3 1k
rpt0 pt0_src ptap0 1k
rpt1 pt1_src ptap1 1k
