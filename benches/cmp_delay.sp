LIMOS comparator alone: delay as INN ramps at the fast slope past a fixed INP, biased by kit devices
* vin: INP's level, within the sensor's span; slope: the fast range's ramp, four times the fine range's
* 22 mV/us (about 0.5 uA into 22 pF); iunit: the bias cell's unit current, VREF/(8 Rb) at 27 C
.param vin=0.5 vped=0.125 slope=0.09e6 iunit=0.4u tstart=3u
* the run ends 1.5 us after INN passes INP
.param tstop={tstart+(vin-vped)/slope+1.5u}
.csparam vin={vin} vped={vped} slope={slope} tstart={tstart} tstop={tstop}

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* BIAS: diode-connected devices fed by bench currents with 20 MOhm of source resistance, as in the bias cell
* VBP: a unit's twin (6u/10u) carries the unit current
xpbp vbp vbp vdda vdda sg13_hv_pmos w=6u l=10u ng=1 m=1
ibp vbp 0 {iunit}
rbp vbp 0 20meg
* VBPC: the bias cell's long, narrow diode (0.5u/12u) at the same current
xpbpc vbpc vbpc vdda vdda sg13_hv_pmos w=0.5u l=12u ng=1 m=1
ibpc vbpc 0 {iunit}
rbpc vbpc 0 20meg

* INP: the sensor's output, near 1 MOhm and 0.5 pF, which takes the input pair's kick as the ramp passes
vinp inp_src 0 {vin}
rinp inp_src inp 1meg
cinp inp 0 0.5p
* INN: the ramp, resting on the pedestal until its release at tstart
vinn inn_src 0 pwl(0 {vped} {tstart} {vped} {tstop} {vped+slope*(tstop-tstart)})
rinn inn_src inn 1k

xcmp vdda 0 inp inn vbp vbpc out limos_cmp

* LOAD: the down-shifter's thick-oxide inverter on VDDD (as limos_dnshift), into 10 fF of logic
xpdn cmp out vddd vddd sg13_hv_pmos w=2u l=0.4u ng=1 m=1
xndn cmp out 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
ccmp cmp 0 10f

.control
save inp inn out cmp vddd
tran 2n $&tstop
let vhalf = v(vddd)[0] / 2
let tbefore = tstart - 10e-9
meas tran inp_v find v(inp) at=$&tbefore
meas tran out_before find v(out) at=$&tbefore
meas tran cmp_rise_s when v(cmp)=vhalf rise=1 from=$&tstart
* INN passes INP's resting level slope t after the release; the delay runs from there to CMP at VDDD/2
let tcross = tstart + (inp_v - vped) / slope
let delay_ns = (cmp_rise_s - tcross) * 1e9
* INP's largest move from its resting level in the microsecond before the crossing: the kick that the
* comparator and its wiring put on the sensor (design target 0.2 mV)
let tfrom = tcross - 1e-6
meas tran inp_hi max v(inp) from=$&tfrom to=$&tcross
meas tran inp_lo min v(inp) from=$&tfrom to=$&tcross
let inp_move_mv = 1000 * max(abs(inp_hi - inp_v), abs(inp_lo - inp_v))
print delay_ns inp_move_mv out_before inp_v
.endc
.end
