LIMOS range change on transistors: fast, fine, fine; the first fine code after the fast one against the second
.param range=1
.param fstrim=6 ptap=0
.include $ROOT/spice/limos_analog.spice
.include $ROOT/benches/whole_circuit.spi
.model limos_ctrl d_cosim simulation="ivlng" delay=200p sim_args=["$ROOT/build/rtl/limos_ctrl.vvp"]
.csparam vddd_v={vddd}

* fast: release after the START clock (RANGE fast from 0 s, which range_q follows through the power-on
* count), 256; fine: 32 reset clocks, 32 more, release, 1024; fine: 32 reset clocks, release, 1024: the
* longest three conversions, which the run stops short of
* 20 ns print step, which also caps the time step (ngspice's TMAX): the clock's edges set the steps anyway;
* against 5 ns the fast conversion at typ gave the same code and a crossing 0.1 ns apart, in 15% less CPU
* (signoff sim of the current bench at typ, on the comparator of 1279508)
.tran 20n {3u + 50n*(1 + 256 + 32 + 33 + 1024 + 32 + 1 + 1024)}

.control
save vddd cmp rst done ovf udf code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ xana.vramp xana.xcore.bot
* STIMULUS: START held high from 2 us, so that the logic starts each conversion after its 32 reset
* clocks; RANGE fast from 0 s, so the first START (2.025 us) keeps the range that range_q followed in
* the power-on count, and fine from 2.5 us, inside the fast conversion, so the second brings a new range
alter @vstart[pwl] = [ 0 0 2.005u 0 2.006u $&vddd_v ]
alter @vrange[pwl] = [ 0 $&vddd_v 2.5u $&vddd_v 2.501u 0 ]
* STOP 50 NS AFTER THE THIRD DONE, as the conversion bench does after its one (0.7 V: between VDDD/2
* and VDDD at every corner). DONE rises at each end and falls at the next START. Without a DONE the run
* goes to its end and a measure below fails.
let ends = 0
stop when v(done) > 0.7
run
while v(done)[length(time) - 1] > 0.7
  let ends = ends + 1
  delete all
  if ends > 2
    let stop_s = time[length(time) - 1] + 50n
    stop when time > $&stop_s
    resume
    break
  end
  stop when v(done) < 0.5
  resume
  delete all
  stop when v(done) > 0.7
  resume
end
let vhalf = v(vddd)[0] / 2

* EACH CONVERSION: code, flags, release, and the ramp 0.2 us after it (the step that the model takes)
foreach n 1 2 3
  meas tran done_s when v(done)=vhalf rise=$n
  meas tran release_s when v(rst)=vhalf fall=$n
  let sample_s = done_s + 25n
  let step_s = release_s + 200n
  let before_s = release_s - 5n
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9
    meas tran bit_volts find v(code$bit) at=sample_s
    let code = code + weight * (bit_volts gt vhalf)
    let weight = 2 * weight
  end
  meas tran ovf_volts find v(ovf) at=sample_s
  meas tran udf_volts find v(udf) at=sample_s
  meas tran ramp_volts find v(xana.vramp) at=step_s
  meas tran bot_volts find v(xana.xcore.bot) at=before_s
  let done$n = done_s
  let release$n = release_s
  let result$n = code
  let flags$n = (ovf_volts gt vhalf) + (udf_volts gt vhalf)
  let ramp$n = ramp_volts
  let bot$n = bot_volts
end
let code_fast = result1
let code_fine_first = result2
let code_fine_second = result3
let fine_code_diff = result2 - result3
let flags_any = flags1 + flags2 + flags3
* reset clocks from the DONE before to the release: 32, the START clock, and 32 more for a new range
let reset_clocks_fine_first = (release2 - done1) / 50n
let reset_clocks_fine_second = (release3 - done2) / 50n
* BOT just before each fine release, and VRAMP 0.2 us after it: the first against the second
let bot_diff_uv = 1e6 * (bot2 - bot3)
let ramp_diff_uv = 1e6 * (ramp2 - ramp3)
print code_fast code_fine_first code_fine_second fine_code_diff flags_any reset_clocks_fine_first
+ reset_clocks_fine_second bot_diff_uv ramp_diff_uv
.endc
.end
