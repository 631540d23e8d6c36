# LIMOS design notes

Each note is a design failure met while building the first cut, with its cause and the fix. Figures name
the run that made them; "hand run" means a single-block ngspice deck outside CI, typical corner unless
stated.

## Sensor stack curvature (sensor_linearity, open)

The 2N1P stack at constant current bends: its slope grows from 3.97 mV/K at -20 C to 5.40 mV/K at 120 C,
a best-fit deviation of 3.5 C. Every sg13_hv device does the same, PMOS and NMOS, in weak and moderate
inversion, so no mix of sizes cancels it. Recorded attempts (hand runs of the stack with an ideal sink):

1. Constant sink current, W/L from 2/2 to 50/1 and 30 to 100 nA: 3.5 to 4.0 C.
2. Sink current rising linearly with temperature (+0.4 %/K to +1.6 %/K): 3.4 C at best, worse above.
3. Sink current rising exponentially, about 1 %/K: 0.8 C, but the span falls to 0.47 V and no plain
   transistor source gives that law without a large spread over process.

The first cut therefore cancels the curvature in the code instead of in VSENSE. The string resistors are
55% rhigh and 45% rppd by resistance, so the unit current VREF/(8 Rb) rises about 1400 ppm/K. The code is
VSENSE C / (I Tclk), and the rising current bends it back. The sensor bench prints both figures: VSENSE
alone deviates 3.43 C (sensor_linearity, missed), and VSENSE / I deviates 0.04 C at typ, 0.50 C at slow,
0.72 C at fast (dev_code_c), from `signoff sim signoff/limos.toml sensor`. Ra and Rb have the same
composition, so VTOP stays free of the string's TC. The same choice answers DR4: rppd's +170 ppm/K is
swamped by the deliberate TC.

## Window over the corners (span_half, open)

The ramp starts at VSS, so the sensor's offset VSENSE(-20 C) costs codes. It moves from 0.19 V (slow) to
0.31 V (typ) and 0.44 V (fast) against a span of 0.6 V, and rhigh moves the ramp current by -16% and
+24% at the resistor corners. With one fixed capacitor the fast code spans 93 to 223 at typ, 74 to 254 at
slow and 94 to 185 at fast, so the slow corner touches the top of the window and the fast corner fills
36% of the codes (sweep_fast in the signoff run of the first cut). A ramp-capacitor trim chosen before
the two-point trim, or a ramp start that follows the stack's offset, are the candidates for the corner
issue.

The crossed corner of the second review (case R2-1) is worse. With ff transistors and wcs resistors and
capacitors at 3.3 V (`make crossing PROCESS=ff PASSIVES=wcs`), the fast code is 183 at -20 C, 205 at
0 C, 234 at 25 C and overflows from 45 C, so no two-point trim can be made.

## Start-up locked with the cascodes off

The first VBN branch had a cascode. From the zero-current state VBPC sits at VDDA, every cascode is off,
VBN never rises and the start-up device pulls VBP to VSS with no current anywhere. Fix: the VBN branch is
a plain unit PMOS, which conducts as soon as VBP falls, and VBPC then follows.

## Start-up simulation stopped below VSS

With the isolbox n-wells on VTOP, the fall of VBP at start-up pushed VTOP to -0.25 V through the Miller
network, and ngspice stopped with "timestep too small" at VTOP (the isolbox model is made for reverse
bias only). Fix: the isolation n-wells are on VDDA, which keeps them reverse biased. They stay clear of
VSENSE's path, so nothing else moves.

## Start-up bench passed without its start-up device

With the start-up device removed (the planted fault of DR8) the first startup bench still settled in
3.5 us. It started from `.ic` with `uic`, which left the inner nodes of the kit's capacitors and
resistors at 0 V; the first step discharged the Miller capacitor through its 55 mOhm series resistor and
kicked VBP down, which started the loop. Fix: the `.ic` values are held through the initial operating
point (no `uic`), so every node starts consistent with the zero-current state. The bench now gives 2.5 to
2.8 us with the device and 40 us (no start) without it.

## Start-up device fighting the OTA at -20 C

With a 4/1 pull-down on the start-up sense node, S stayed at 0.79 V at -20 C, where VBN is lowest, and
the start-up device held FB at 1.224 V instead of 1.2 V. Fix: a 10/1 pull-down, a 0.5/100 pull-up and a
0.5/10 start-up device. S now sits below 15 mV at every corner (hand run).

## Reference loop phase margin

A 0.6 pF Miller capacitor gave 40 deg: the right-half-plane zero of the pass device came near the unity
frequency. A 1.35 pF capacitor with 52 kOhm of rppd in series gave 63 to 70 deg in a hand run without
the comparator, but the comparator's 24 unit gates on VBP brought the ota bench down to 55 deg. Fix: the
nulling resistor is 156 kOhm (rppd, 300 um), 65 to 71 deg over the three corners in the ota bench with
the comparator and the core as loads.

## Operating point lost in a mismatch sample

Sample 4 of the ramp bench at typ failed its operating point (gmin and source stepping both failed),
because the self-biased loop also has a zero-current solution. Fix: every bench that starts from an
operating point gives `.nodeset` values for VBP, VBPC, VTOP, FB, VBN and VBN_SINK. All ten samples then
ran.

## Control logic counted every clock twice

In the d_cosim wrapper an adc_bridge gives x between its thresholds, and 0 to x to 1 is two rising edges
in Verilog, so the first cosim run gave 202 for 102. Fix: the wrapper keeps each input's last known level.

## Comparator

Single-block runs of limos_cmp against a 1 MOhm, 0.5 pF source on INP and a MIM ramp on INN:

- The fine-ramp delay was 170 to 200 ns: the input device's Cgd coupled the 1 V pre-decision swing of
  stage 1 into the high-impedance sensor node. Fix: a follower from OUT clamps stage 1 just below its trip
  point, and two diodes clamp OUT at 1.7 to 2.1 V. The delay is now 100 to 131 ns at 22 mV/us.
- The delay drifted 50 ns over -20 to 120 C, from the wide load cascode's drain on OUT and the second
  stage's overdrive at high temperature. Fix: a small cascode and the OUT clamp; 19 to 20 ns now.
- The offset sigma was 7.8 mV with the NMOS mirror in moderate inversion. Fix: a 2u/8u mirror in strong
  inversion; the headroom it costs is won back with the input pair's n-well on VDDA (on its source the
  comparator did not switch at the lowest inputs). 2.5 mV sigma from 40 samples at typ and slow.
- A systematic offset of -1 to -2 mV with 0.7 mV drift came from the second stage's current density
  differing from the mirror's. Fix: equal W/L and current density, L = 3u.
- Without bias the output must still be defined: a detector on VBP pulls OUT to VSS once VDDA - VBP is
  below about 0.4 V, so CMP reads high and the logic reports UDF. A first detector gated straight by VBP
  drew 0.6 to 2.3 uA while biased; it is now gated over two diodes.

## Up-shifter contention

At ss, -20 C, VDDA 3.6 V and VDDD 1.08 V the first latch load (0.5u/0.5u) left only 1.2 times margin
against the thick-oxide pull-down driven at 1.08 V. Fix: a 0.3u/1u load, 3 times margin.

## Ramp leakage measured against the wrong current

The first ramp bench took the fast range's leakage (311 pA at ff, 120 C, mostly the junctions of the
steered units' nodes) against the fine current and printed 0.052%. Each range's leakage is a slope error
against that range's own current, so the bench now prints the worse of 0.016% (fine) and 0.013% (fast).

## Trim words at the ends of the range

Refusing every GAIN/OFFSET pair with which some code reads beyond +-128 C would refuse ordinary trims,
since the OVF and UDF codes extrapolate that far. The readout saturates TEMP instead, and trim refuses
only words that can overflow the 24-bit accumulator.

## Conversion times

One whole-circuit conversion on this machine, one ngspice thread, typical corner, 27 C, timed with
`time make sim CORNER=typ TEMP=27 RANGE=...` on a built tree (wall clock, including make's checks):
fast range 25 s (CODE = 137), fine range 80 s (CODE = 540). An earlier run of the same commands gave
22 s and 66 s; the spread is the machine's load.

## Tool facts met here

- ngspice lowers the case of a path in a `.model` line, sim_args included; the conversion runs link the
  compiled logic into their folder and name it relatively.
- A missing `limos_ctrl.vvp` makes d_cosim print "Unable to open input file" and then either exit 0 with
  stuck outputs or hang: build the logic before any conversion.
- Icarus treats `cross` as a keyword even with `-g2012`.
- In `.control`, `wrdata file v(a) -i(v1)` is read as a subtraction; write `i(v1)` and change the sign.
- The scale of a `dc temp` sweep is named `temp-sweep`, which an expression cannot name; the sensor deck
  rebuilds the temperature vector from the sweep's start and step.
- signoff's `--at range=...` reaches a command bench as SIGNOFF_RANGE, written as a real number: `--at
  range=1` gives `1.0`. The command benches took only `1` or `0`, so `make sweep` stopped with an
  error at its first corner; they now take both spellings.
- `signoff sim` cuts a bench's summary line after 30 figures ("and 8 more"), although its help says it
  prints all that a bench prints. sweep_fast prints 38, so `make sweep` reads them from the bench's
  command log in its own `--out` folder when the line is cut, and fails if that log is not there.
- `python3 -m pytest` finds the package only with `pythonpath = .` in pytest.ini.
- The kit's MOS subcircuits compute as, ad, ps and pd from w and ng when they are left at 0, so schematic
  runs carry junction capacitance without them.
- `.ic` with `uic` leaves every node it does not name at 0 V, including the inner nodes of the kit's
  capacitor and resistor subcircuits, and the first step then jolts the circuit. The startup bench holds
  its `.ic` values through the initial operating point instead (no `uic`).
- In ngspice, `set temp` is ignored after `reset`, and .param values are not visible in `.control`.
- The hv PCells draw at most 10 um a finger.
