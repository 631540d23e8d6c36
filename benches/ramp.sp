LIMOS ramp: fine and fast ramps at both ends of the full-scale trim, their slope ratio and linearity
.param range=0 trims=0

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref_src 0 1.2
rref vref_src vref 1k

* REFERENCE LOOP AND CORE
xota vdda 0 vref fb vbp vtop vbn vbnc limos_ota
xbias vdda 0 vbp vbpc fb vtop vbn vbn_sink vbnc limos_bias
xcore vdda 0 vtop vbp vbpc vbn_sink rst_hv range_hv range_hvb fs_hv fs_hv fs_hv fs_hv vdda vdda vsense vramp limos_core

* operating-point guess for the self-biased loop, which also has a zero-current solution
.nodeset v(vbp)={vdd-0.9} v(vbpc)={vdd-1.5} v(vtop)=1.98 v(fb)=1.2 v(vbn)=0.65 v(vbn_sink)=0.56

* RESET, RANGE AND TRIM FROM 1.2 V LOGIC, RAMP RELEASED AT 2 US
* trims=0 leaves every FSTRIM unit off (smallest capacitor), trims=1 puts all of them on
vrst rst_src 0 pwl(0 {vddd} 2u {vddd} 2.001u 0)
vrange range_src 0 {range*vddd}
vfs fs_src 0 {trims*vddd}
rrst rst_src rst 1k
rrange range_src range_in 1k
rfs fs_src fs_in 1k
xuprst vdda vddd 0 rst rst_hv rst_hvb limos_upshift
xuprange vdda vddd 0 range_in range_hv range_hvb limos_upshift
xupfs vdda vddd 0 fs_in fs_hv fs_hvb limos_upshift
.nodeset v(rst_hv)={vdd} v(rst_hvb)=0 v(range_hv)={range*vdd} v(range_hvb)={vdd-range*vdd}
.nodeset v(fs_hv)={trims*vdd} v(fs_hvb)={vdd-trims*vdd}

* NEXT STAGE: COMPARATOR AND DOWN-SHIFTER
xcmp vdda 0 vsense vramp vbp vbpc cmp_hv limos_cmp
xdn vddd 0 cmp_hv cmp limos_dnshift
ccmp cmp 0 10f

.control
save vramp vsense
* waveforms from just after the release: in reset VRAMP rests on the pedestal, inside the
* window that the fits take
tran 20n 54u 2.05u
wrdata ramp_fine.txt v(vramp) v(vsense)
alterparam range=1
reset
tran 20n 15.2u 2.05u
wrdata ramp_fast.txt v(vramp) v(vsense)
* every trim unit on: the largest capacitor, with the same currents
alterparam range=0
alterparam trims=1
reset
tran 20n 54u 2.05u
wrdata ramp_fine_on.txt v(vramp) v(vsense)
alterparam range=1
reset
tran 20n 15.2u 2.05u
wrdata ramp_fast_on.txt v(vramp) v(vsense)
.endc
.end
