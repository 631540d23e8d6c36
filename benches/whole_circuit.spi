* LIMOS whole circuit as every conversion bench drives it: supplies, reference, analog top,
* clock and controls through pad impedances, and the control logic through d_cosim
.param fs0={fstrim-2*floor(fstrim/2)} fs1={floor(fstrim/2)-2*floor(fstrim/4)}
.param fs2={floor(fstrim/4)-2*floor(fstrim/8)} fs3={floor(fstrim/8)-2*floor(fstrim/16)}
.param pt0={ptap-2*floor(ptap/2)} pt1={floor(ptap/2)-2*floor(ptap/4)}

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref_src 0 1.2
rref vref_src vref 1k

* ANALOG
xana vdda vddd 0 vref rst range_in fstrim0 fstrim1 fstrim2 fstrim3 ptap0 ptap1 cmp limos_analog
ccmp cmp 0 10f

* operating-point guess for the self-biased loop, which also has a zero-current solution
.nodeset v(xana.vbp)={vdd-0.9} v(xana.vbpc)={vdd-1.5} v(xana.vtop)=1.98 v(xana.fb)=1.2 v(xana.vbn)=0.65 v(xana.vbn_sink)=0.56
.nodeset v(xana.rst_hv)={vdd} v(xana.rst_hvb)=0 v(xana.range_hv)={range*vdd} v(xana.range_hvb)={vdd-range*vdd}
.nodeset v(xana.fs0_hv)={fs0*vdd} v(xana.fs0_hvb)={vdd-fs0*vdd} v(xana.fs1_hv)={fs1*vdd} v(xana.fs1_hvb)={vdd-fs1*vdd}
.nodeset v(xana.fs2_hv)={fs2*vdd} v(xana.fs2_hvb)={vdd-fs2*vdd} v(xana.fs3_hv)={fs3*vdd} v(xana.fs3_hvb)={vdd-fs3*vdd}
.nodeset v(xana.pt0_hv)={pt0*vdd} v(xana.pt0_hvb)={vdd-pt0*vdd} v(xana.pt1_hv)={pt1*vdd} v(xana.pt1_hvb)={vdd-pt1*vdd}

* The logic drives RST low until its first clock edge, so the initial operating point sees a
* released ramp whose level only leakage sets; where that lands at VSENSE the comparator sits at
* its threshold and the operating point fails in analog/event alternations. VRAMP is held low
* through the operating point (no uic) and the clock's first edge then resets the ramp.
.ic v(xana.vramp)=0

* CLOCK AND CONTROLS, 1.2 V PADS
* rising clock edges at 25 ns + k 50 ns; start is one clock wide, after the 32 reset clocks
vclk clk_src 0 pulse(0 {vddd} 25n 1n 1n 24n 50n)
vrstn rst_n_src 0 pwl(0 0 100n 0 101n {vddd})
vstart start_src 0 pwl(0 0 2.005u 0 2.006u {vddd} 2.055u {vddd} 2.056u 0)
vrange range_src 0 {range*vddd}
rclk clk_src clk 100
rrstn rst_n_src rst_n 100
rstart start_src start 100
rrange range_src range_pin 100
cclk clk 0 10f
crstn rst_n 0 10f
cstart start 0 10f
crange range_pin 0 10f

* FULL-SCALE TRIM AND PEDESTAL TAPS, STATIC 1.2 V WORDS
vfs0 fs0_src 0 {fs0*vddd}
vfs1 fs1_src 0 {fs1*vddd}
vfs2 fs2_src 0 {fs2*vddd}
vfs3 fs3_src 0 {fs3*vddd}
vpt0 pt0_src 0 {pt0*vddd}
vpt1 pt1_src 0 {pt1*vddd}
rfs0 fs0_src fstrim0 1k
rfs1 fs1_src fstrim1 1k
rfs2 fs2_src fstrim2 1k
rfs3 fs3_src fstrim3 1k
rpt0 pt0_src ptap0 1k
rpt1 pt1_src ptap1 1k

* LOGIC
* din = {cmp, range, start, rst_n, clk}, dout = {udf, ovf, done, code[9:0], range_q, rst_ramp}
ain [cmp range_pin start rst_n clk] [d_cmp d_range d_start d_rst_n d_clk] bridge_in
actrl [d_cmp d_range d_start d_rst_n d_clk]
+ [d_udf d_ovf d_done d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2
+ d_code1 d_code0 d_range_q d_rst_ramp] limos_ctrl
aout [d_udf d_ovf d_done d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2
+ d_code1 d_code0 d_range_q d_rst_ramp]
+ [udf ovf done code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 range_q rst_ramp_dig]
+ bridge_out
* logic outputs drive the up-shifters through an output stage's resistance
rrst rst_ramp_dig rst 1k
rrq range_q range_in 1k
.model bridge_in adc_bridge in_low={vddd/3} in_high={2*vddd/3} rise_delay=10p fall_delay=10p
.model bridge_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.5n t_fall=0.5n
