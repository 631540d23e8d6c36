LIMOS ramp: fine and fast ramps at both ends of the full-scale trim, their slope ratio and linearity, and the ramp leakage
.param range=0 trims=0

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref_src 0 1.2
rref vref_src vref 1k

* REFERENCE LOOP AND CORE
xota vdda 0 vref fb vbp vtop vbn limos_ota
xbias vdda 0 vbp vbpc fb vtop vbn vbn_sink limos_bias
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

* LEAKAGE: a second core with its units, cascodes and sensor sink off, reset off, steered as the first one
* and every FSTRIM unit off. Its ramp and the bottom plates of the trim groups are held at 1 V,
* the top of the fine span: an off group's plate rides up with the ramp, so its switch's leakage
* is drawn from VRAMP through the group's capacitor (DR12)
xleak vdda 0 vtop vdda vdda 0 0 range_hv range_hvb 0 0 0 0 vdda vdda vsense_leak vramp_leak limos_core
vleak vramp_leak 0 1.0
vplate0 xleak.t0 0 1.0
vplate1 xleak.t1 0 1.0
vplate2 xleak.t2 0 1.0
vplate3 xleak.t3 0 1.0
* FINE CURRENT: a third core, reset and sensor sink off, its ramp held at 0.5 V; the sinks of
* the extra cores stay off, since each core's sink diode would take a share of the sink bias
xunit vdda 0 vtop vbp vbpc 0 0 range_hv range_hvb 0 0 0 0 vdda vdda vsense_unit vramp_unit limos_core
vunit vramp_unit 0 0.5
* with reset and trims off its trim plates touch only their capacitors and two off switches: held
* at the ramp's 0.5 V they have a DC path, and their capacitors carry no voltage and no current
vplateu0 xunit.t0 0 0.5
vplateu1 xunit.t1 0 0.5
vplateu2 xunit.t2 0 0.5
vplateu3 xunit.t3 0 0.5
* the off sinks leave both stacks without current: a DC path for their outputs
rsense_leak vsense_leak 0 1g
rsense_unit vsense_unit 0 1g

.control
save vramp vsense i(vleak) i(vunit) i(vplate0) i(vplate1) i(vplate2) i(vplate3)
* waveforms from just after the release: in reset VRAMP rests on the pedestal, inside the
* window that the fits take
tran 20n 54u 2.05u
wrdata ramp_fine.txt v(vramp) v(vsense)
let leak_a = i(vleak) + i(vplate0) + i(vplate1) + i(vplate2) + i(vplate3)
meas tran leak_fine_a avg leak_a from=10u to=50u
meas tran unit_fine_a avg i(vunit) from=10u to=50u
alterparam range=1
reset
tran 20n 15.2u 2.05u
wrdata ramp_fast.txt v(vramp) v(vsense)
let leak_a = i(vleak) + i(vplate0) + i(vplate1) + i(vplate2) + i(vplate3)
meas tran leak_fast_a avg leak_a from=4u to=14u
meas tran unit_fast_a avg i(vunit) from=4u to=14u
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
* the held sources carry what the off devices and junctions take from or give to the ramp
* node; each range's leakage is taken against its own ramp current, as the slope error it makes
let leak_fine_pct = 100 * abs(tran1.leak_fine_a) / tran1.unit_fine_a
let leak_fast_pct = 100 * abs(tran2.leak_fast_a) / tran2.unit_fast_a
let leak_pct = max(leak_fine_pct, leak_fast_pct)
let i_fine_na = 1e9 * tran1.unit_fine_a
let i_fast_na = 1e9 * tran2.unit_fast_a
print i_fine_na i_fast_na leak_fine_pct leak_fast_pct leak_pct
.endc
.end
