LIMOS model parameters: comparator delay on the sensor's output for a ramp of the fine and the fast slope
.param vin=0.5 vped=0.125 vstart=0.4 slope=1e5 tstart=2u tstop=9u

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref_src 0 1.2
rref vref_src vref 1k

* REFERENCE LOOP AND CORE, RAMP IN RESET
* INP is the sensor itself, near 1 MOhm: whatever the comparator's input follower draws from it or
* kicks into it as the ramp passes moves VSENSE there, which an ideal source would hide
xota vdda 0 vref fb vbp vtop vbn limos_ota
xbias vdda 0 vbp vbpc fb vtop vbn vbn_sink limos_bias
xcore vdda 0 vtop vbp vbpc vbn_sink vdda 0 vdda 0 0 0 0 vdda vdda inp vramp limos_core
.nodeset v(vbp)={vdd-0.9} v(vbpc)={vdd-1.5} v(vtop)=1.98 v(fb)=1.2 v(vbn)=0.65 v(vbn_sink)=0.56

* COMPARATOR AND DOWN-SHIFTER, LOADED AS BY THE LOGIC
xcmp vdda 0 inp inn vbp vbpc cmp_hv limos_cmp
xdn vddd 0 cmp_hv cmp limos_dnshift
ccmp cmp 0 10f

* INN rests on the pedestal, then steps to VSTART and ramps past VIN, the sensor's DC level
vinn inn_src 0 pwl(0 {vped} {tstart} {vped} {tstart+1n} {vstart} {tstop} {vstart+slope*(tstop-tstart-1n)})
rinn inn_src inn 1k

.control
save vddd cmp inn inp
* INN passes INP by 7 us after the step at either slope
tran 5n 9u 1u
let vhalf = v(vddd)[0] / 2
meas tran cmp_rise_s when v(cmp)=vhalf rise=1 from=2.001u
meas tran inp_v find v(inp) at=1.99u
print cmp_rise_s inp_v
.endc
.end
