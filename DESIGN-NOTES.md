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

## Window over the corners (window_high, span_half, open)

The ramp starts at VSS, so the sensor's offset VSENSE(-20 C) costs codes. It moves from 0.19 V (slow) to
0.31 V (typ) and 0.44 V (fast) against a span of 0.6 V, and rhigh moves the ramp current by -16% and
+24% at the resistor corners. With one fixed capacitor the slow corner overflows at 120 C and the fast
corner fills 36% of the codes (sweep_fast at slow and fast, first cut). A ramp-capacitor trim chosen
before the two-point trim, or a ramp start that follows the stack's offset, are the candidates for the
corner issue.

## Start-up locked with the cascodes off

The first VBN branch had a cascode. From the zero-current state VBPC sits at VDDA, every cascode is off,
VBN never rises and the start-up device pulls VBP to VSS with no current anywhere. Fix: the VBN branch is
a plain unit PMOS, which conducts as soon as VBP falls, and VBPC then follows.

## Start-up simulation stopped below VSS

With the isolbox n-wells on VTOP, the fall of VBP at start-up pushed VTOP to -0.25 V through the Miller
network, and ngspice stopped with "timestep too small" at VTOP (the isolbox model is made for reverse
bias only). Fix: the isolation n-wells are on VDDA, which keeps them reverse biased. They stay clear of
VSENSE's path, so nothing else moves.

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

## Trim words at the ends of the range

Refusing every GAIN/OFFSET pair with which some code reads beyond +-128 C would refuse ordinary trims,
since the OVF and UDF codes extrapolate that far. The readout saturates TEMP instead, and trim refuses
only words that can overflow the 24-bit accumulator.

## Conversion times

One whole-circuit conversion on this machine, one ngspice thread, typical corner: fast range 22 s, fine
range 66 s (`make sim`).

## Tool facts met here

- ngspice lowers the case of a path in a `.model` line, sim_args included; the conversion runs link the
  compiled logic into their folder and name it relatively.
- A missing `limos_ctrl.vvp` makes d_cosim print "Unable to open input file" and then either exit 0 with
  stuck outputs or hang: build the logic before any conversion.
- Icarus treats `cross` as a keyword even with `-g2012`.
- In `.control`, `wrdata file v(a) -i(v1)` is read as a subtraction; write `i(v1)` and change the sign.
- The scale of a `dc temp` sweep is named `temp-sweep`, which an expression cannot name; the sensor deck
  rebuilds the temperature vector from the sweep's start and step.
- signoff's `--at range=...` reaches a command bench as SIGNOFF_RANGE.
- `python3 -m pytest` finds the package only with `pythonpath = .` in pytest.ini.
