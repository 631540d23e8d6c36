LIMOS core alone: fine and fast ramps at both ends of the full-scale trim, biased by kit devices
.param range=0 trims=0 iunit=0.6u

* SUPPLY
vdda vdda 0 {vdd}

* BIAS: diode-connected devices fed by bench currents with 20 MOhm of source resistance
* VBP: a unit's twin carries the unit current, as the bias cell's pass device does
xpbp vbp vbp vdda vdda sg13_hv_pmos w=6u l=10u ng=1 m=1
ibp vbp 0 {iunit}
rbp vbp 0 20meg
* VBPC: a long, narrow diode at the same current sits about 0.75 V below VBP, as in the bias cell
xpbpc vbpc vbpc vdda vdda sg13_hv_pmos w=0.5u l=12u ng=1 m=1
ibpc vbpc 0 {iunit}
rbpc vbpc 0 20meg
* VBN_SINK: one unit current into the core's own sink diode; the sink takes a fifth of it
isink vdda vbn_sink {iunit}
rsink vbn_sink 0 20meg
* VTOP: the reference loop's 1.98 V through the pass device's output resistance
vtop vtop_src 0 1.98
rtop vtop_src vtop 10k

* CONTROL AT THE ANALOG SUPPLY, THROUGH 1 KOHM; RAMP RELEASED AT 2 US
* VRAMP rests at the pedestal during reset, above the fit window's floor: only the ramp from 2.2 us is written
vrst rst_src 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vrange range_src 0 {range*vdd}
vrangeb rangeb_src 0 {vdd-range*vdd}
vfs fs_src 0 {trims*vdd}
rrst rst_src rst_hv 1k
rrange range_src range_hv 1k
rrangeb rangeb_src range_hvb 1k
rfs0 fs_src fs0_hv 1k
rfs1 fs_src fs1_hv 1k
rfs2 fs_src fs2_hv 1k
rfs3 fs_src fs3_hv 1k

xcore vdda 0 vtop vbp vbpc vbn_sink rst_hv range_hv range_hvb fs0_hv fs1_hv fs2_hv fs3_hv vdda vdda vsense vramp limos_core

.control
save vramp vsense vbp vbpc vdda
tran 20n 54u 2.2u
wrdata ramp_fine.txt v(vramp) v(vsense)
meas tran vdda_v find v(vdda) at=3u
meas tran vbp_v find v(vbp) at=3u
meas tran vbpc_v find v(vbpc) at=3u
alterparam range=1
reset
tran 20n 15.2u 2.2u
wrdata ramp_fast.txt v(vramp) v(vsense)
* every trim unit on: the largest capacitor, with the same currents
alterparam range=0
alterparam trims=1
reset
tran 20n 54u 2.2u
wrdata ramp_fine_on.txt v(vramp) v(vsense)
alterparam range=1
reset
tran 20n 15.2u 2.2u
wrdata ramp_fast_on.txt v(vramp) v(vsense)
let vsg_bp = tran1.vdda_v - tran1.vbp_v
let vsg_bpc = tran1.vdda_v - tran1.vbpc_v
print vsg_bp vsg_bpc
.endc
.end
