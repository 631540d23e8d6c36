LIMOS underflow on transistors (DR7): the comparator is already high when the ramp would be released
.param range=1
.param fstrim=0 ptap=0
.include $ROOT/spice/limos_analog.spice
.include $ROOT/benches/whole_circuit.spi
.model limos_ctrl d_cosim simulation="ivlng" delay=200p sim_args=["$ROOT/build/rtl/limos_ctrl.vvp"]

* VSENSE pulled below the pedestal. Its rows run it at -20 C, where an underflow happens: there
* the stack's current rises until its drop leaves VSENSE at tens of millivolts. Hot and fast,
* the same resistor draws microamperes from VTOP and overloads the reference loop instead.
rpull xana.vsense 0 20k

* START at 2 us; the conversion ends in the last reset clock, so the ramp is never released. RANGE is
* steady from 0 s and range_q follows it through the power-on count, so START keeps the range: no hold
* 20 ns print step, which also caps the time step (ngspice's TMAX): the clock's edges set the steps anyway;
* against 5 ns the fast conversion at typ gave the same code and a crossing 0.1 ns apart, in 15% less CPU
* (signoff sim of the current bench at typ, on the comparator of 1279508)
.tran 20n 3u

.control
save vddd cmp rst done ovf udf code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ xana.vramp xana.vsense xana.xcore.bot
* stop 50 ns after DONE, as the conversion bench does (0.7 V: between VDDD/2 and VDDD at every corner)
stop when v(done) > 0.7
run
if v(done)[length(time) - 1] > 0.7
  let stop_s = time[length(time) - 1] + 50n
  delete all
  stop when time > $&stop_s
  resume
end
let vhalf = v(vddd)[0] / 2
meas tran done_s when v(done)=vhalf rise=1
meas tran cmp_volts find v(cmp) at=done_s
* after DONE the logic idles with RST high, so the run's end closes the window
meas tran rst_min min v(rst) from=2u
meas tran vsense_v find v(xana.vsense) at=done_s
meas tran ped_v find v(xana.xcore.bot) at=done_s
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
let cmp_high = cmp_volts gt vhalf
let released = rst_min lt vhalf
let vsense_mv = 1000 * vsense_v
let ped_mv = 1000 * ped_v
print code ovf udf cmp_high released vsense_mv ped_mv
.endc
.end
