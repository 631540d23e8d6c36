LIMOS whole-circuit conversion: analog blocks on transistors, control logic as RTL
.param range=1
.param fstrim=0 ptap=0
.include $ROOT/spice/limos_analog.spice
.include $ROOT/benches/whole_circuit.spi
.model limos_ctrl d_cosim simulation="ivlng" delay=200p sim_args=["$ROOT/build/rtl/limos_ctrl.vvp"]

* fine 1024 clocks, fast 256: the longest conversion, which the run stops short of (below). RANGE is
* steady from 0 s, range_q follows it through the power-on count, and START keeps the range: no hold
* 20 ns print step, which also caps the time step (ngspice's TMAX): the clock's edges set the steps anyway;
* against 5 ns the fast conversion at typ gave the same code and a crossing 0.1 ns apart, in 15% less CPU
* (signoff sim of the current bench at typ, on the comparator of 1279508)
.tran 20n {3u + 51.2u - 38.4u*range}

.control
save vddd cmp rst done ovf udf code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ xana.vramp xana.vsense i(vdda)
* STOP 50 NS AFTER DONE. The logic sets CODE, OVF and UDF at the clock edge that raises DONE,
* an overflow's at the range's last clock, so nothing after it counts. 0.7 V lies above the
* bridges' undefined level (VDDD/2, 0.66 V at most) and below VDDD (1.08 V at least). Without
* DONE the run goes to the range's end and the done_s measure below fails.
stop when v(done) > 0.7
run
if v(done)[length(time) - 1] > 0.7
  let stop_s = time[length(time) - 1] + 50n
  delete all
  stop when time > $&stop_s
  resume
end
wrdata conversion.txt v(xana.vramp) v(xana.vsense) v(cmp) v(rst) v(done)
let vhalf = v(vddd)[0] / 2

* RAMP RELEASE AND CROSSING
meas tran release_s when v(rst)=vhalf fall=1
meas tran done_s when v(done)=vhalf rise=1
meas tran cmp_release_volts find v(cmp) at=release_s
let cmp_at_release = cmp_release_volts gt vhalf
let sample_s = done_s + 25n
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9
  meas tran bit_volts find v(code$bit) at=sample_s
  let code = code + weight * (bit_volts gt vhalf)
  let weight = 2 * weight
end
meas tran ovf_volts find v(ovf) at=sample_s
meas tran udf_volts find v(udf) at=sample_s
let ovf = ovf_volts gt vhalf
let udf = udf_volts gt vhalf
* no crossing after an overflow or underflow, so nothing else rests on cross_s
meas tran cross_s when v(cmp)=vhalf rise=1 from=release_s
meas tran ivdda_avg avg i(vdda) from=release_s to=done_s
let ivdda_ua = -1e6 * ivdda_avg
* VSENSE at the operating point: the comparator's kick at the crossing has not settled by the
* end of the run, and the operating point is the level that it settles back to
let vsense_mv = 1000 * v(xana.vsense)[0]
print code ovf udf cmp_at_release ivdda_ua vsense_mv
* VSENSE'S MOVE BEFORE THE CROSSING (R4-7): over the microsecond before VRAMP first passes VSENSE
* after the release, VSENSE's largest departure from its value at the start of that microsecond.
* Without a crossing (overflow, underflow) there is no such microsecond and no figure.
* Where VRAMP crosses within a microsecond of the release (slow and ss_bcs at -20 C) the window
* holds the core's own release transient (VSENSE dips 5 to 7 mV for about 50 ns as RST falls and
* VRAMP kicks below the pedestal; as much with the comparator's INP on an ideal buffer), so there
* the figure is the core's and not the comparator's kick.
let ramp_over = v(xana.vramp) - v(xana.vsense)
meas tran ramp_over_max max ramp_over from=release_s
if ramp_over_max > 0
  meas tran vcross_s when ramp_over=0 rise=1 from=release_s
  let move_from_s = vcross_s - 1u
  meas tran move_from_v find v(xana.vsense) at=move_from_s
  let vsense_dev = v(xana.vsense) - move_from_v
  meas tran vsense_dev_max max vsense_dev from=move_from_s to=vcross_s
  meas tran vsense_dev_min min vsense_dev from=move_from_s to=vcross_s
  let vsense_move_mv = 1000 * max(abs(vsense_dev_max), abs(vsense_dev_min))
  print vsense_move_mv
end
.endc
.end
