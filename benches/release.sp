LIMOS ramp release: pedestal, restart after 32 reset clocks and VTOP when the ramp current starts
.param trims=1

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref_src 0 1.2
rref vref_src vref 1k

* REFERENCE LOOP, CORE AND COMPARATOR
xota vdda 0 vref fb vbp vtop vbn vbnc limos_ota
xbias vdda 0 vbp vbpc fb vtop vbn vbn_sink vbnc limos_bias
xcore vdda 0 vtop vbp vbpc vbn_sink rst_hv range_hv range_hvb fs_hv fs_hv fs_hv fs_hv vdda vdda vsense vramp limos_core
xcmp vdda 0 vsense vramp vbp vbpc cmp_hv limos_cmp
xdn vddd 0 cmp_hv cmp limos_dnshift
ccmp cmp 0 10f
.nodeset v(vbp)={vdd-0.9} v(vbpc)={vdd-1.5} v(vtop)=1.98 v(fb)=1.2 v(vbn)=0.65 v(vbn_sink)=0.56

* FAST RANGE, EVERY TRIM UNIT ON (largest capacitor, slowest reset)
* a long reset, a whole fast ramp from 2 us, then 32 reset clocks and a second release
vrst rst_src 0 pwl(0 {vddd} 2u {vddd} 2.001u 0 14.8u 0 14.801u {vddd} 16.4u {vddd} 16.401u 0)
vrange range_src 0 {vddd}
vfs fs_src 0 {trims*vddd}
rrst rst_src rst 1k
rrange range_src range_in 1k
rfs fs_src fs_in 1k
xuprst vdda vddd 0 rst rst_hv rst_hvb limos_upshift
xuprange vdda vddd 0 range_in range_hv range_hvb limos_upshift
xupfs vdda vddd 0 fs_in fs_hv fs_hvb limos_upshift
.nodeset v(rst_hv)={vdd} v(rst_hvb)=0 v(range_hv)={vdd} v(range_hvb)=0
.nodeset v(fs_hv)={trims*vdd} v(fs_hvb)={vdd-trims*vdd}

.control
save vramp vtop vsense rst_hv xcore.bot
tran 5n 18u
wrdata release.txt v(vtop) v(xcore.bot) v(vramp) v(rst_hv)
* fine LSB: a quarter of the fast ramp's rise in one 50 ns clock
meas tran ramp_lo find v(vramp) at=5u
meas tran ramp_hi find v(vramp) at=12u
let lsb_fine_v = (ramp_hi - ramp_lo) / 7u * 50n / 4
* RESTART: the ramp 0.4 us after each release (the earliest crossing, about code 8)
meas tran first_v find v(vramp) at=2.4u
meas tran second_v find v(vramp) at=16.8u
let restart_error_lsb = abs(second_v - first_v) / lsb_fine_v
* VTOP while each ramp can cross (from 0.4 us on), against VTOP at the end of the long first
* reset: the ramp current starting must not move it, nor may the reset between conversions
meas tran vtop_before find v(vtop) at=1.99u
let vtop_step_v = 0
let vtop_restart_v = 0
foreach delay 0.4u 1.0u 1.6u
  meas tran vtop_first find v(vtop) at={2u + $delay}
  meas tran vtop_second find v(vtop) at={16.4u + $delay}
  let vtop_step_v = max(vtop_step_v, abs(vtop_first - vtop_before))
  let vtop_restart_v = max(vtop_restart_v, abs(vtop_second - vtop_before))
end
let vtop_step_lsb = vtop_step_v / lsb_fine_v
let vtop_restart_lsb = vtop_restart_v / lsb_fine_v
meas tran ped_v find v(xcore.bot) at=10u
let ped_mv = 1000 * ped_v
let lsb_fine_uv = 1e6 * lsb_fine_v
print restart_error_lsb vtop_step_lsb vtop_restart_lsb ped_mv lsb_fine_uv
.endc
.end
