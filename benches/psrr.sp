LIMOS supply rejection: VSENSE and VTOP against a small signal on VDDA, 1 kHz to 10 MHz
* SUPPLIES AND REFERENCE
vdda vdda 0 dc {vdd} ac 1
vddd vddd 0 {vddd}
vref vref_src 0 1.2
rref vref_src vref 1k

* REFERENCE LOOP, CORE IN THE FINE RANGE WITH ITS RAMP IN RESET, COMPARATOR ON THE SENSOR
* This is the state before every crossing: INP = VSENSE above INN = VRAMP at the pedestal
xota vdda 0 vref fb vbp vtop vbn vbnc limos_ota
xbias vdda 0 vbp vbpc fb vtop vbn vbn_sink vbnc limos_bias
xcore vdda 0 vtop vbp vbpc vbn_sink vdda 0 vdda 0 0 0 0 vdda vdda vsense vramp limos_core
xcmp vdda 0 vsense vramp vbp vbpc cmp_hv limos_cmp
xdn vddd 0 cmp_hv cmp limos_dnshift
ccmp cmp 0 10f
* operating-point guess for the self-biased loop, which also has a zero-current solution
.nodeset v(vbp)={vdd-0.9} v(vbpc)={vdd-1.5} v(vtop)=1.98 v(fb)=1.2 v(vbn)=0.65 v(vbn_sink)=0.56

.control
ac dec 20 1k 10meg
* worst gain from VDDA over the band, printed as a rejection in dB (positive is below VDDA)
let sense_db = vdb(vsense)
let top_db = vdb(vtop)
let vsense_rejection_db = -vecmax(sense_db)
let vtop_rejection_db = -vecmax(top_db)
let at_worst = sense_db ge vecmax(sense_db)
let worst_khz = vecmax(at_worst * real(frequency)) / 1000
print vsense_rejection_db vtop_rejection_db worst_khz
.endc
.end
