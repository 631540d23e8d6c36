LIMOS reference loop: loop gain broken at FB
* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref_src 0 1.2
rref vref_src vref 1k
* LOOP, BROKEN BETWEEN THE STRING TAP AND THE OTA INPUT
xota vdda 0 vref fb_in vbp vtop vbn vbnc limos_ota
xbias vdda 0 vbp vbpc fb vtop vbn vbn_sink vbnc limos_bias
lbreak fb fb_in 1G
cbreak fb_in inject 1
vinject inject 0 dc 0 ac 1
* operating-point guess for the self-biased loop, which also has a zero-current solution
.nodeset v(vbp)={vdd-0.9} v(vbpc)={vdd-1.5} v(vtop)=1.98 v(fb)=1.2 v(vbn)=0.65 v(vbn_sink)=0.56

* LOADS: CORE IN THE FINE RANGE WITH ITS RAMP IN RESET, COMPARATOR ON VBP AND VBPC
xcore vdda 0 vtop vbp vbpc vbn_sink vdda 0 vdda 0 0 0 0 vdda vdda vsense vramp limos_core
xcmp vdda 0 vsense vramp vbp vbpc cmp_hv limos_cmp
xdn vddd 0 cmp_hv cmp limos_dnshift
ccmp cmp 0 10f
.control
ac dec 20 1 1g
let lg = -v(fb) / v(fb_in)
let lg_db = vdb(lg)
let lg_ph = 180 / pi * cph(lg)
meas ac gain_db find lg_db at=1
meas ac unity_hz when lg_db=0
meas ac phase_deg find lg_ph when lg_db=0
let pm_deg = 180 + phase_deg
let unity_khz = unity_hz / 1000
print pm_deg gain_db unity_khz
.endc
.end
