LIMOS sensor: DC temperature sweep of the reference loop and the core
* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vref vref_src 0 1.2
rref vref_src vref 1k
* DEVICE UNDER TEST
xota vdda 0 vref fb vbp vtop vbn vbnc limos_ota
xbias vdda 0 vbp vbpc fb vtop vbn vbn_sink vbnc limos_bias
* the core's VTOP feeds the stack alone, so this probe reads the stack current
vstack vtop vtop_core 0
xcore vdda 0 vtop_core vbp vbpc vbn_sink rst_hv range_hv range_hvb 0 0 0 0 vdda vdda vsense vramp limos_core
* operating-point guess for the self-biased loop, which also has a zero-current solution
.nodeset v(vbp)={vdd-0.9} v(vbpc)={vdd-1.5} v(vtop)=1.98 v(fb)=1.2 v(vbn)=0.65 v(vbn_sink)=0.56

* fine range, reset off, pedestal taps at 0 (the lowest pedestal); the ramp current flows into a held VRAMP and on into the pedestal
* node, as it does through the capacitor during a ramp, so BOT is the pedestal itself
vrst rst_hv 0 0
vrange range_hv 0 0
vrangeb range_hvb 0 {vdd}
vramp vramp xcore.bot 0.4
.control
dc temp -20 120 5
wrdata sensor.txt v(vsense) v(xcore.bot) i(vramp) i(vstack)
let t = -20 + 5 * vector(29)
let y = v(vsense)
let i = i(vramp)
let ped = v(xcore.bot)
let istack = i(vstack)
* the code is the sensor's voltage above the pedestal over the ramp current
let r = (y - ped) / i
* BEST-FIT LINES
let tm = mean(t)
let ym = mean(y)
let rm = mean(r)
let slope = mean((t - tm) * (y - ym)) / mean((t - tm) * (t - tm))
let rslope = mean((t - tm) * (r - rm)) / mean((t - tm) * (t - tm))
let dev_c = vecmax(abs(y - ym - slope * (t - tm))) / abs(slope)
let dev_code_c = vecmax(abs(r - rm - rslope * (t - tm))) / abs(rslope)
let span_mv = 1000 * (y[length(y) - 1] - y[0])
let vsense_min_v = vecmin(y)
let headroom_mv = 1000 * (y[0] - ped[0])
* STACK CURRENT LAW: d2(T ln I)/dT2 from a quadratic fit of T ln I over the sweep, in %/K
let tk = t + 273.15
let u = tk * ln(istack)
let x = tk - mean(tk)
let um = mean(u)
let sxx = mean(x * x)
let sx3 = mean(x * x * x)
let sx4 = mean(x * x * x * x)
let sxu = mean(x * (u - um))
let sx2u = mean((x * x - sxx) * (u - um))
let quad = (sx2u * sxx - sxu * sx3) / ((sx4 - sxx * sxx) * sxx - sx3 * sx3)
let law_pct_k = 200 * quad
let istack_cold_na = 1e9 * istack[0]
let istack_hot_na = 1e9 * istack[length(istack) - 1]
let iramp_cold_na = 1e9 * i[0]
let iramp_hot_na = 1e9 * i[length(i) - 1]
let vped_cold_mv = 1000 * ped[0]
let vped_hot_mv = 1000 * ped[length(ped) - 1]
print dev_c dev_code_c span_mv vsense_min_v headroom_mv law_pct_k istack_cold_na istack_hot_na iramp_cold_na iramp_hot_na vped_cold_mv vped_hot_mv
.endc
.end
