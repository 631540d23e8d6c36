LIMOS ramp leakage: off devices and junctions against each range's ramp current, at the operating point
.param range=0

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vref vref_src 0 1.2
rref vref_src vref 1k

* REFERENCE LOOP AND A CORE THAT LOADS IT AS IN A CONVERSION; its reset is on, so that every node
* of it has a DC path
xota vdda 0 vref fb vbp vtop vbn vbnc limos_ota
xbias vdda 0 vbp vbpc fb vtop vbn vbn_sink vbnc limos_bias
xcore vdda 0 vtop vbp vbpc vbn_sink vdda range_hv range_hvb 0 0 0 0 vdda vdda vsense vramp limos_core
.nodeset v(vbp)={vdd-0.9} v(vbpc)={vdd-1.5} v(vtop)=1.98 v(fb)=1.2 v(vbn)=0.65 v(vbn_sink)=0.56
erange range_hv 0 vdda 0 {range}
erangeb range_hvb 0 vdda 0 {1-range}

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
op
let leak_fine_a = i(vleak) + i(vplate0) + i(vplate1) + i(vplate2) + i(vplate3)
let unit_fine_a = i(vunit)
alterparam range=1
reset
op
let leak_fast_a = i(vleak) + i(vplate0) + i(vplate1) + i(vplate2) + i(vplate3)
let unit_fast_a = i(vunit)
* the held sources carry what the off devices and junctions take from or give to the ramp
* node; each range's leakage is taken against its own ramp current, as the slope error it makes
let leak_fine_pct = 100 * abs(op1.leak_fine_a) / op1.unit_fine_a
let leak_fast_pct = 100 * abs(op2.leak_fast_a) / op2.unit_fast_a
let leak_pct = max(leak_fine_pct, leak_fast_pct)
let i_fine_na = 1e9 * op1.unit_fine_a
let i_fast_na = 1e9 * op2.unit_fast_a
print i_fine_na i_fast_na leak_fine_pct leak_fast_pct leak_pct
.endc
.end
