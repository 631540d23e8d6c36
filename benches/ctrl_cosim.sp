* limos_ctrl in ngspice through d_cosim and Icarus: five conversions in a row

* STIMULUS
* 20 MHz clock, rising edges at 25 ns + k*50 ns; start and range change 5 ns after a
* falling edge, so that each is stable at the next rising edge.
vclk   clk_src   0 pulse(0 1.2 25n 1n 1n 24n 50n)
vrst   rst_n_src 0 pwl(0 0 100n 0 101n 1.2)

* Start pulses one clock wide, sampled at 2.025, 10.625, 44.225, 60.825 and 116.425 us.
* The one at 9.105 us falls inside the 32 reset clocks after the first conversion
* and must be ignored.
vstart start_src 0 pwl(0 0
+ 2.005u 0 2.006u 1.2 2.055u 1.2 2.056u 0
+ 9.105u 0 9.106u 1.2 9.155u 1.2 9.156u 0
+ 10.605u 0 10.606u 1.2 10.655u 1.2 10.656u 0
+ 44.205u 0 44.206u 1.2 44.255u 1.2 44.256u 0
+ 60.805u 0 60.806u 1.2 60.855u 1.2 60.856u 0
+ 116.405u 0 116.406u 1.2 116.455u 1.2 116.456u 0)

* Range: fast, fine, fast, fine, fast. It is fine through the power-on count, which range_q
* follows (the count ends at the 32nd rising edge after the reset, 1.675 us), and fast from
* 1.905 us, so the first start brings a new range too. Each start holds the ramp in reset
* 32 clocks more. Each later change falls inside the conversion before, where it must not
* reach range_q.
vrange range_src 0 pwl(0 0
+ 1.905u 0 1.906u 1.2
+ 5.605u 1.2 5.606u 0
+ 38.205u 0 38.206u 1.2
+ 54.805u 1.2 54.806u 0
+ 106.405u 0 106.406u 1.2)

* Comparator: the ramp is released at 3.675 and 12.275 us; the crossings are 100.5 and
* 600.5 clocks later. It stays low through the two overflows and is already high
* before the release of the last conversion (underflow).
vcmp   cmp_src   0 pwl(0 0
+ 8.700u 0 8.701u 1.2 9.000u 1.2 9.001u 0
+ 42.300u 0 42.301u 1.2 42.600u 1.2 42.601u 0
+ 115.400u 0 115.401u 1.2 119.000u 1.2 119.001u 0)

* Source impedance of the pads
rclk   clk_src   clk   100
rrst   rst_n_src rst_n 100
rstart start_src start 100
rrange range_src range 100
rcmp   cmp_src   cmp   100
cclk   clk   0 10f
crst   rst_n 0 10f
cstart start 0 10f
crange range 0 10f
ccmp   cmp   0 10f

* LOGIC
* Input and output bits are listed in the order of the wrapper's concatenations:
* din = {cmp, range, start, rst_n, clk}, dout = {udf, ovf, done, code[9:0], range_q, rst_ramp}.
ain  [cmp range start rst_n clk] [d_cmp d_range d_start d_rst_n d_clk] bridge_in
actrl [d_cmp d_range d_start d_rst_n d_clk]
+ [d_udf d_ovf d_done d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2
+ d_code1 d_code0 d_range_q d_rst_ramp] limos_ctrl
aout [d_udf d_ovf d_done d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2
+ d_code1 d_code0 d_range_q d_rst_ramp]
+ [udf ovf done code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 range_q rst_ramp]
+ bridge_out

* Bridge and model delays are set here because XSPICE defaults them to 1 ns. Between
* in_low and in_high the adc_bridge gives x, which the wrapper ignores: each input
* switches at in_high rising and at in_low falling.
.model bridge_in  adc_bridge in_low=0.4 in_high=0.8 rise_delay=10p fall_delay=10p
.model bridge_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=0.5n t_fall=0.5n
.model limos_ctrl d_cosim simulation="ivlng" delay=200p
+ sim_args=["$ROOT/build/rtl/limos_ctrl.vvp"]

.control
set num_threads=1
save cmp done rst_ramp range_q ovf udf code0 code1 code2 code3 code4 code5 code6 code7
+ code8 code9
tran 5n 120u

let code = (v(code0) gt 0.6) + 2*(v(code1) gt 0.6) + 4*(v(code2) gt 0.6)
+ + 8*(v(code3) gt 0.6) + 16*(v(code4) gt 0.6) + 32*(v(code5) gt 0.6)
+ + 64*(v(code6) gt 0.6) + 128*(v(code7) gt 0.6) + 256*(v(code8) gt 0.6)
+ + 512*(v(code9) gt 0.6)
let flag_ovf = v(ovf) gt 0.6
let flag_udf = v(udf) gt 0.6
let flag_range = v(range_q) gt 0.6

* Results half a clock after each done, while they hold
foreach conversion 1 2 3 4 5
  meas tran done_at when v(done)=0.6 rise=$conversion
  let sample_at = done_at + 25n
  meas tran code_now find code at=$&sample_at
  meas tran ovf_now find flag_ovf at=$&sample_at
  meas tran udf_now find flag_udf at=$&sample_at
  meas tran range_now find flag_range at=$&sample_at
  echo "code_$conversion = $&code_now"
  echo "ovf_$conversion = $&ovf_now"
  echo "udf_$conversion = $&udf_now"
  echo "range_q_$conversion = $&range_now"
end

* Ramp release in clocks, for the four conversions that release it. The edge count
* starts after the reset, since the bridge output rises from 0 at the first step.
foreach conversion 1 2 3 4
  meas tran release_at when v(rst_ramp)=0.6 fall=$conversion td=1u
  meas tran reset_at when v(rst_ramp)=0.6 rise=$conversion td=1u
  let ramp_clocks = (reset_at - release_at)/50n
  echo "ramp_clocks_$conversion = $&ramp_clocks"
end

* Comparator rise to done, first conversion
meas tran cmp_at when v(cmp)=0.6 rise=1
meas tran done_at when v(done)=0.6 rise=1
let latency_clocks = (done_at - cmp_at)/50n
echo "latency_clocks = $&latency_clocks"
.endc

.end
