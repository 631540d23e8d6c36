LIMOS reference start-up: zero-current state, then a 1 ms supply ramp
.param mode=0
* SUPPLIES AND REFERENCE
* mode 0: supply up, loop in the zero-current state; mode 1: supply ramped from 0 in 1 ms
vdda vdda 0 pwl(0 {vdd*(1-mode)} 1m {vdd})
vddd vddd 0 {vddd}
vref vref_src 0 1.2
rref vref_src vref 1k
* DEVICE UNDER TEST, LOADED BY THE CORE IN THE FINE RANGE AND THE COMPARATOR
xota vdda 0 vref fb vbp vtop vbn vbnc limos_ota
xbias vdda 0 vbp vbpc fb vtop vbn vbn_sink vbnc limos_bias
xcore vdda 0 vtop vbp vbpc vbn_sink 0 0 vdda 0 0 0 0 vdda vdda vsense vramp limos_core
vramp vramp 0 0.5
xcmp vdda 0 vsense vramp vbp vbpc cmp_hv limos_cmp
xdn vddd 0 cmp_hv cmp limos_dnshift
ccmp cmp 0 10f
* operating-point guess for the self-biased loop, which also has a zero-current solution
.nodeset v(vbp)={vdd-0.9} v(vbpc)={vdd-1.5} v(vtop)=1.98 v(fb)=1.2 v(vbn)=0.65 v(vbn_sink)=0.56
* the pedestal node and the trim groups' plates, which the off switches leave almost floating
.nodeset v(xcore.bot)=0.1 v(xcore.t0)=0.1 v(xcore.t1)=0.1 v(xcore.t2)=0.1 v(xcore.t3)=0.1
* With the extracted core at ss and -20 C the operating point is still singular without a
* shunt on every node: 1 TOhm draws at most 3.3 pA, against a settled current of 480 nA
.option rshunt=1e12
* ZERO-CURRENT STATE: mirror gates at the supply, NMOS bias at VSS (DR8); held while the
* initial operating point is found, so that every inner node starts consistent with it
.ic v(vbp)={vdd*(1-mode)} v(vbpc)={vdd*(1-mode)} v(xota.nd)={vdd*(1-mode)} v(vbn)=0 v(vbn_sink)=0
+ v(vtop)=0 v(fb)=0 v(xota.tail)=0 v(xota.cz)=0 v(vbnc)=0 v(xbias.s)={vdd*(1-mode)} v(vsense)=0
+ v(xbias.pass)={vdd*(1-mode)} v(xbias.sinku)={vdd*(1-mode)} v(xbias.ra)=0 v(xbias.rb)=0
+ v(xcore.u1)={vdd*(1-mode)} v(xcore.u2)={vdd*(1-mode)} v(xcore.u3)={vdd*(1-mode)} v(xcore.u4)={vdd*(1-mode)}
+ v(xcore.k1)=0 v(xcore.k2)=0 v(xcore.k3)=0 v(xcore.k4)=0 v(xcore.n1)=0 v(xcore.n2)=0
.control
* the settled current from an operating point, reached through the .nodeset guess
op
let i_settled = i(vramp)
tran 20n 40u
* last time outside 1% of the settled current; the end of the run if it never settles
let outside = abs(i(vramp) / op1.i_settled - 1) gt 0.01
let settle_zero_us = 1e6 * vecmax(time * outside)
let vtop_min_zero_mv = 1000 * vecmin(v(vtop))
alterparam mode=1
reset
tran 200n 1.1m
let outside = abs(i(vramp) / op1.i_settled - 1) gt 0.01
* settled before the supply reaches 90% counts as zero
let settle_ramp_us = max(0, 1e6 * (vecmax(time * outside) - 0.9m))
let settle_us = max(tran1.settle_zero_us, settle_ramp_us)
let i_settled_na = 1e9 * op1.i_settled
let settle_zero_us = tran1.settle_zero_us
* VTOP's lowest point in either start: below VSS the P diode's n-well injects beside the stack
let vtop_min_mv = min(tran1.vtop_min_zero_mv, 1000 * vecmin(v(vtop)))
print settle_zero_us settle_ramp_us settle_us i_settled_na vtop_min_mv
.endc
.end
