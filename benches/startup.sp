LIMOS reference start-up: zero-current state, then a 1 ms supply ramp
.param mode=0
* SUPPLIES AND REFERENCE
* mode 0: supply up, loop in the zero-current state; mode 1: supply ramped from 0 in 1 ms
vdda vdda 0 pwl(0 {vdd*(1-mode)} 1m {vdd})
vref vref_src 0 1.2
rref vref_src vref 1k
* DEVICE UNDER TEST, LOADED BY THE CORE IN THE FINE RANGE
xota vdda 0 vref fb vbp vtop vbn limos_ota
xbias vdda 0 vbp vbpc fb vtop vbn vbn_sink limos_bias
xcore vdda 0 vtop vbp vbpc vbn_sink 0 0 vdda vsense vramp limos_core
vramp vramp 0 0.5
* ZERO-CURRENT STATE: mirror gates at the supply, NMOS bias at VSS (DR8)
.ic v(vbp)={vdd*(1-mode)} v(vbpc)={vdd*(1-mode)} v(xota.nd)={vdd*(1-mode)} v(vbn)=0 v(vbn_sink)=0
+ v(vtop)=0 v(fb)=0 v(xota.tail)=0 v(xbias.s)={vdd*(1-mode)} v(vsense)=0
.control
tran 20n 40u uic
meas tran i_zero find i(vramp) at=39.9u
let dev = abs(i(vramp) / i_zero - 1)
meas tran settle_zero when dev=0.01 cross=last
alterparam mode=1
reset
tran 200n 1.1m uic
meas tran i_ramp find i(vramp) at=1.099m
let dev = abs(i(vramp) / i_ramp - 1)
meas tran settle_ramp when dev=0.01 cross=last
let settle_zero_us = 1e6 * tran1.settle_zero
* settled before the supply reaches 90% counts as zero
let settle_ramp_us = max(0, 1e6 * (settle_ramp - 0.9m))
let settle_us = max(settle_zero_us, settle_ramp_us)
let i_final_na = 1e9 * i_ramp
print settle_zero_us settle_ramp_us settle_us i_final_na
.endc
.end
