LIMOS ramp: fine and fast ramps, their slope ratio and linearity, and the ramp leakage
.param range=0

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref_src 0 1.2
rref vref_src vref 1k

* REFERENCE LOOP AND CORE
xota vdda 0 vref fb vbp vtop vbn limos_ota
xbias vdda 0 vbp vbpc fb vtop vbn vbn_sink limos_bias
xcore vdda 0 vtop vbp vbpc vbn_sink rst_hv range_hv range_hvb vsense vramp limos_core

* operating-point guess for the self-biased loop, which also has a zero-current solution
.nodeset v(vbp)={vdd-0.9} v(vbpc)={vdd-1.5} v(vtop)=1.98 v(fb)=1.2 v(vbn)=0.65 v(vbn_sink)=0.56

* RESET AND RANGE FROM 1.2 V LOGIC, RELEASED AT 2 US
vrst rst_src 0 pwl(0 {vddd} 2u {vddd} 2.001u 0)
vrange range_src 0 {range*vddd}
rrst rst_src rst 1k
rrange range_src range_in 1k
xuprst vdda vddd 0 rst rst_hv rst_hvb limos_upshift
xuprange vdda vddd 0 range_in range_hv range_hvb limos_upshift
.nodeset v(rst_hv)={vdd} v(rst_hvb)=0 v(range_hv)={range*vdd} v(range_hvb)={vdd-range*vdd}

* NEXT STAGE: COMPARATOR AND DOWN-SHIFTER
xcmp vdda 0 vsense vramp vbp vbpc cmp_hv limos_cmp
xdn vddd 0 cmp_hv cmp limos_dnshift
ccmp cmp 0 10f

* LEAKAGE: a second core with its units and cascodes off, its ramp held at 1 V,
* reset off and steered as the first one (DR12)
xleak vdda 0 vtop vdda vdda vbn_sink 0 range_hv range_hvb vsense_leak vramp_leak limos_core
vleak vramp_leak 0 1.0
* FINE CURRENT: a third core, reset off, its ramp held at 0.5 V
xunit vdda 0 vtop vbp vbpc vbn_sink 0 range_hv range_hvb vsense_unit vramp_unit limos_core
vunit vramp_unit 0 0.5

.control
save vramp vsense i(vleak) i(vunit)
tran 20n 54u
wrdata ramp_fine.txt v(vramp) v(vsense)
meas tran leak_fine_a avg i(vleak) from=10u to=50u
meas tran unit_fine_a avg i(vunit) from=10u to=50u
alterparam range=1
reset
tran 20n 15.2u
wrdata ramp_fast.txt v(vramp) v(vsense)
meas tran leak_fast_a avg i(vleak) from=4u to=14u
meas tran unit_fast_a avg i(vunit) from=4u to=14u
* the held source carries what the off devices and junctions take from or give to the ramp
* node; each range's leakage is taken against its own ramp current, as the slope error it makes
let leak_fine_pct = 100 * abs(tran1.leak_fine_a) / tran1.unit_fine_a
let leak_fast_pct = 100 * abs(leak_fast_a) / unit_fast_a
let leak_pct = max(leak_fine_pct, leak_fast_pct)
let i_fine_na = 1e9 * tran1.unit_fine_a
let i_fast_na = 1e9 * unit_fast_a
print i_fine_na i_fast_na leak_fine_pct leak_fast_pct leak_pct
.endc
.end
