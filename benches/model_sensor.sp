LIMOS model parameters: sensor, pedestal and ramp current over temperature, ramp conductance, supply
.param range=0 hold=0.4 ptap=0
.param pt0={ptap-2*floor(ptap/2)} pt1={floor(ptap/2)-2*floor(ptap/4)}

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vref vref_src 0 1.2
rref vref_src vref 1k

* REFERENCE LOOP AND CORE
xota vdda 0 vref fb vbp vtop vbn vbnc limos_ota
xbias vdda 0 vbp vbpc fb vtop vbn vbn_sink vbnc limos_bias
xcore vdda 0 vtop vbp vbpc vbn_sink rst_hv range_hv range_hvb 0 0 0 0 pt0_hvb pt1_hvb vsense vramp limos_core
.nodeset v(vbp)={vdd-0.9} v(vbpc)={vdd-1.5} v(vtop)=1.98 v(fb)=1.2 v(vbn)=0.65 v(vbn_sink)=0.56

* reset off, the range's units steered into VRAMP, held HOLD above the pedestal; the steering
* levels follow VDDA through the supply sweep
vrst rst_hv 0 0
erange range_hv 0 vdda 0 {range}
erangeb range_hvb 0 vdda 0 {1-range}
* the pedestal taps of the part's trim, switches on for a bit at 0
ept0 pt0_hvb 0 vdda 0 {1-pt0}
ept1 pt1_hvb 0 vdda 0 {1-pt1}
vramp vramp xcore.bot {hold}

.control
dc temp -20 120 1
wrdata model_sensor_fine.txt v(vsense) v(xcore.bot) i(vramp)
dc vramp 0.1 1.1 0.1
wrdata model_hold_fine.txt i(vramp)
dc vdda 3.0 3.6 0.1
wrdata model_supply_fine.txt v(vsense) v(xcore.bot) i(vramp)
alterparam range=1
reset
dc temp -20 120 1
wrdata model_sensor_fast.txt v(vsense) v(xcore.bot) i(vramp)
dc vramp 0.1 1.1 0.1
wrdata model_hold_fast.txt i(vramp)
.endc
.end
