# LIMOS design notes

Each note is a design failure met while building LIMOS, with its cause and the fix. Figures name the run
that made them; "hand run" means a single-block ngspice deck outside CI, typical corner unless stated, and
"schematic run" a `signoff sim signoff/limos.toml` run made before the core was drawn.

## Sensor stack curvature (sensor_linearity, open)

The 2N1P stack at constant current bends: its slope grows from 3.97 mV/K at -20 C to 5.40 mV/K at 120 C,
a best-fit deviation of 3.5 C. Every sg13_hv device does the same, PMOS and NMOS, in weak and moderate
inversion, so no mix of sizes cancels it. Recorded attempts (hand runs of the stack with an ideal sink):

1. Constant sink current, W/L from 2/2 to 50/1 and 30 to 100 nA: 3.5 to 4.0 C.
2. Sink current rising linearly with temperature (+0.4 %/K to +1.6 %/K): 3.4 C at best, worse above.
3. Sink current rising exponentially, about 1 %/K: 0.8 C, but the span falls to 0.47 V and no plain
   transistor source gives that law without a large spread over process.

The first cut therefore cancels the curvature in the code instead of in VSENSE. The string resistors are
55% rhigh and 45% rppd by sheet resistance and squares (60% and 40% of the simulated resistance at 27 C,
end resistances included), so the unit current VREF/(8 Rb) rises about 1400 ppm/K. The code is
VSENSE C / (I Tclk), and the rising current bends it back. The sensor bench prints both figures: VSENSE
alone deviates 3.43 C (sensor_linearity, missed), and VSENSE / I deviates 0.04 C at typ, 0.50 C at slow,
0.72 C at fast (dev_code_c), from `signoff sim signoff/limos.toml sensor`. Ra and Rb have the same
composition, so VTOP stays free of the string's TC. The same choice answers DR4: rppd's +170 ppm/K is
swamped by the deliberate TC.

## Stack current laws (R5-1, sensor_linearity still open)

The review of the built design asked for a stack current law that makes VSENSE linear on its own. We first
calibrated the test on ideal laws: the stack alone under an ideal 1.98 V, fed by a behavioural current of
90 nA at 27 C, DC sweep from -20 to 120 C at the five corners (hand runs). VSENSE deviates 3.56 to 3.65 C at
constant current, 0.76 to 0.83 C for a current rising exponentially at 1.0 %/K (the sensor bench's guide,
d2(T ln I)/dT2, reads 2.0 %/K), 0.33 to 0.43 C at 1.1 to 1.2 %/K, 0.91 to 1.01 C at 1.3 %/K, 2.3 C at
1.5 %/K and 8 C at 2.0 %/K. The window that passes the 1.0 C row is therefore a guide of about 1.9 to
2.6 %/K, not the 3.0 +-0.3 %/K of the first-order estimate, and it is narrow: +-15% around its centre. A
factor exp(c/T) on top of the exponential changes nothing in the bend (it adds a constant to n UT ln I):
at 1.3 %/K with c chosen so that the current rises only 1.6 times over the range, VSENSE deviates 0.05 to
0.08 C and keeps a span of 550 mV instead of 380 mV. So a law needs the right T-linear part of ln I only.

Three attempts with kit devices followed, each in limos_core with the reference loop, on the sensor bench
at the five corners (typ, slow, fast, ff_wcs, ss_bcs; schematic, DC sweep). None passes:

1. Unlike-TC degeneration of the sink mirror: rppd under the diode, rhigh under the sink, each carrying a
   unit current (about 0.3 V at 27 C), so that the difference of the drops grows as the product of the
   string's and the resistors' TCs. VSENSE deviates 3.75, 6.97, 2.98, 4.75 and 17.2 C; the guide reads
   0.50, -0.45, 0.79, 0.04 and -4.6 %/K. rhigh's own second-order TC (+2.1e-6 /K2) cancels more than half
   of the product term, the sink's source at 0.3 V takes body effect, and the resistor corners (rhigh
   +-25%, rppd +-10%) unbalance the two drops by tens of millivolts, so at ss_bcs the current rises twelve
   times over the range.
2. A strong-inversion level shift in the sink's gate loop: a long NMOS diode (0.5u/50u) above the sink's
   diode and a long PMOS diode (0.5u/100u) below it, whose VGS curve in opposite directions. VSENSE deviates
   2.75, 6.16, 2.15, 2.66 and 5.48 C; the guide reads 0.36, -0.92, 1.18, 0.54 and -0.33 %/K. The two VGS
   cancel each other's level at one corner only: their difference moves by about 0.1 V over process, the
   sink current swings from 300 nA to 50 nA over temperature, and at slow and ss_bcs the sink leaves weak
   inversion.
3. One-sided degeneration: rhigh under the sink's diode carrying the string's unit current, whose drop
   (0.27 V) bends the right way at first order. VSENSE deviates 4.77, 4.91, 4.78, 4.83 and 4.72 C; the guide
   reads -1.4 to -1.5 %/K at every corner. The drop needs a W/L ratio of about 600 between diode and sink,
   which puts the sink in moderate inversion, where ln I no longer follows the gate voltage over n UT.

The circuit keeps its constant stack current and the cancellation in the code (dev_code_c), and
sensor_linearity stays on signoff/pending with 3.35 to 3.50 C at the five corners on the schematic. A law
that would pass needs a gate voltage with a T-squared term of about 1.3 uV/K2 held to +-15% over process,
in weak inversion, from devices whose own bend is tied to their slope; none of the three gave it.

## Sensor headroom over the pedestal (R4-3)

At ss_bcs VSENSE(-20 C) sits only about 20 mV above the 0.125 V pedestal, and the review asked for 4 sigma of
mismatch headroom at every corner. The fix it proposed, the sink and its diode as one matched unit of four
times the area in the core (now 8u/8u beside a 40u/8u diode), left the spread at 9.0 mV (ten samples at
ss_bcs, schematic), because the sink was not the main source. Trials on those samples (each group of
devices enlarged in turn) showed the string: Ra/Rb sets VTOP, and its 0.5 um wide rhigh sections (5% per
square micron in the kit's mismatch model) gave about 6 mV of VTOP's spread. Enlarging the OTA's pair and
mirror changed nothing; a stack of four times the area gave 4.1 mV but moves VSENSE by 70 mV at every
corner, which the fast corners' window cannot take.

Fix: the string's rhigh sections are 1 um wide at the same resistance (four times the area), so the spread
is 5.4 mV, and VTOP rises 12 mV to 2.00 V (Ra 2.6% longer), so the nominal headroom at ss_bcs is 40 mV. The
ten samples at ss_bcs then lie from 28.9 to 44.7 mV (schematic), and from 32.3 to 47.8 mV with sigma 4.75 mV on
the extracted core (CIs of 5018a4c and 4c6c6f0). Rows: sensor_headroom (at least 24 mV,
ten samples at every corner) and sensor_headroom_sigma (at most 6.0 mV at ss_bcs), so the bound is four
times the largest spread the design allows.

## Window over the corners

The first cut's ramp started at VSS, so the sensor's offset VSENSE(-20 C) cost codes. It moves from 0.19 V
(slow) to 0.31 V (typ) and 0.44 V (fast) against a span of 0.6 V, and rhigh moves the ramp current by -16%
and +24% at the resistor corners. With one fixed 22.4 pF capacitor the fast code spanned 93 to 223 at
typ, 74 to 254 at slow and 94 to 185 at fast (36% of the codes), and with ff transistors and wcs
passives it overflowed from 45 C (case R2-1).

Two changes close it, as the review of the amendment (R3-1, R3-2) found that neither does alone:

- Pedestal. The capacitor's bottom plates sit on BOT, a resistor of the string's own mix to VSS that
  carries four unit currents in both ranges (the fine range dumps its three idle units into it), so
  VPED = 4 Iu Rp = VREF Rp / (2 Rb) = 0.125 V, TC-free to first order (108.0 to 108.4 mV from -20 to
  120 C in the first trial, sensor bench). At ff the code ratio cold/hot falls from 0.51 to 0.46.
- FSTRIM. 26 equal 30 x 30 um MIM units: 11 fixed, and 1, 2, 4 and 8 switched by their bottom plates,
  14.9 to 35.3 pF, a 9% step at the smallest C. The setting is chosen from two fast conversions at
  FSTRIM 0, extrapolated with the capacitor ratio (`limos.trim.choose_fstrim`).

A larger pedestal helps the fast corners and costs the slow ones: at 0.108 V the ss_bcs crossing read
code 15 at -20 C and ff_wcs filled 50.8% of the codes; at 0.125 V, 10 and 51.2% (schematic runs). The
ff_wcs span is held by the top of the window: setting 3 would put 120 C past code 247. The figures at the
five corners are in the README's results table.

## Pedestal taps (span_half at ff_wcs, R5-2)

The first CI run after the headroom fix (VTOP 2.00 V, the redrawn core) missed span_half at ff_wcs:
0.4844 against 0.5. The search chose FSTRIM 1 (codes 106 to 230), because setting 2 would put 120 C at
about 249, past the window's 247; on the schematic the same corner had fitted setting 2 (codes 112 to
243, 0.512). Cause: at ff devices the sensor's offset leaves a cold-to-hot code ratio of 0.46, so even
a perfect capacitor keeps only about 0.52 of the codes below 247, and the capacitor's 8% steps lose up
to 0.04 of that. The margin of the earlier design was luck in where a step fell; the 12 mV of VTOP and
the extraction's extra 1% of VRAMP capacitance moved the top just past it.

Fix: the plan's pedestal taps. PTAP[1:0] adds 0 to 3 steps of about 30 mV below Rp, of the string's mix,
each shorted by a 10u/0.5u switch while its bit is 0; the search converts once more at the top tap (at
T1, FSTRIM 0), takes the tap step in codes from it, and picks tap and setting together, nearest 55% of
the codes, the lowest tap of equally near ones. A higher pedestal takes the cold codes down, so a larger
capacitor fits under 247. Over the ff_wcs codes scaled by +-5% the chosen span is at least 0.477
without taps, 0.500 with 20 mV steps and 0.517 with 30 mV steps (`limos.trim.choose_fstrim` on the
codes of that run); 40 mV steps did not fit beside Rp in the core. At ff_wcs, 25 C, FSTRIM 0 on the
extracted core, the top tap takes 23 codes off (135 to 112).

A review of the taps (R6-1, R6-2) found two faults in that first search, which took the tap step at T1
alone. The step in codes is the segment's resistance times C over the clock period, so it carries the
segments' TC (about -1300 ppm/K) and is 12% smaller at 120 C than at 25 C: the hot end read 2.5 codes
above the prediction at ff_wcs (241 against 238.5), and a part one code lower at 100 C would have chosen
a tap that puts 120 C at about 249. And the answer depended on which trim point came first, while a cold
first point at ss_bcs read UDF at the top tap. Fix: the top tap is converted at both trim points and its
step extrapolated like the codes, a UDF at the top tap leaves PTAP at 0, and the tap conversions are made
only where the window refuses the setting whose span is nearest 55% (ff_wcs alone at the five corners),
which also takes the extra conversions off every other trim.

## Code curvature over the corners (R3-3, design target missed)

The code is (VSENSE - VPED) C / (I Tclk), and the rising ramp current cancels the stack's curvature. The
design target is dev_code_c at most 0.4 C at every corner. It is met at typ (0.18 C), ff_wcs (0.28 C)
and ss_bcs (0.12 C) and missed at slow (0.63 C) and fast (0.53 C), schematic runs with the 0.125 V
pedestal. Cause: rhigh moves +-25% and rppd +-10% at the resistor corners, so rhigh's share of the string
is 58% at wcs and 50.5% at bcs and the cancelling TC moves by +-8%; and at ff the larger VSENSE offset
adds (VSENSE - VPED) times the square of the current's TC. At the locked corners both effects add (ss
with wcs over-cancels, ff with bcs under-cancels). Attempts, sensor bench at the five corners:

1. rhigh share 51%, 53%, 55% and 55.5%: the worst corner is 0.91, 0.73, 0.61 and 0.66 C; slow and fast
   move in opposite directions, so no share brings both under 0.58 C.
2. Pedestal 0.108 V against 0.162 V: slow 0.61 to 0.71 C, fast 0.56 to 0.43 C; the spread stays.
3. Rp of another mix than the string: its own curvature shifts every corner alike (about 0.2 C at 26
   codes of pedestal), so it cannot narrow the spread, and VPED would take the string's TC.

The share stays at 55% by sheet resistance and squares. Carried 1.1 times to -20 C by the 25/100 trim, the slow corner's 0.63 C is about
1.1 C of the error budget; error_fast_trimmed is judged at every corner.

## Trim switches leaked past the budget

The first trim switches were sized for on-resistance (1 to 8 um, L = 0.45 um): with every group off the
ramp bench gave leak_pct 0.123% at the fast corner (ff, 120 C), 833 pA through the floating plates
against a 0.05% budget. The on-resistance barely matters: it adds I Ron (Ct/C)^2, about 1 mV and constant
to 0.05 LSB. Fix: 1u/1u switches and 0.5u/1u plate resets; leak_pct 0.010% (schematic run).

## Pedestal hid the underflow check (DR7)

The first pedestal reset VRAMP to VSS and the bottom plates to VSS, so during reset the comparator saw
VRAMP at 0 V, not at the pedestal. The new underflow bench (VSENSE pulled to 52 mV) read CODE 2 without
UDF: the logic released the ramp, and the first clocks of the ramp crossed. Fix: the reset switch shorts
VRAMP to BOT. The plates discharge into each other without passing through Rp, VRAMP rests at the
pedestal, and the last reset clock reads the comparator against it (CODE 0, UDF 1 at every corner).

## Floating plates of the off trim groups

An off group's bottom plate floats, and nothing set it after power-up: with VRAMP at VDDA before the
first reset, the first reset would drive it below VSS, where its switch conducts backwards for tens of
microseconds. Fix: four 0.5u/1u switches tie every group's plate to BOT while RST_HV is high, so each ramp
starts with every plate at the pedestal.

## Operating point lost at the comparator's threshold

Mismatch sample 4 at typ failed its -20 C conversion before time zero: "Too many analog/event-driven
solution alternations" at the comparator's bridge into the logic. The logic drives RST low until its
first clock edge, so the initial operating point had a released ramp whose level only leakage set, and in
that sample it landed 6 mV from VSENSE. Longer bridge delays and higher iteration limits did not help.
Fix: the conversion decks hold VRAMP at 0 V through the operating point (.ic without uic); the first clock
then resets the ramp. The same conversion now runs in 48 s instead of failing after 88 s.

## Release and restart of the ramp

The release bench (`make plots`, docs/release.png) runs a whole fast ramp with every trim unit on, 32
reset clocks, and a second release. The ramp 0.4 us after the second release lies within 0.05 fine LSB of
the first at typ and within 0.16 at slow, and VTOP moves 0.01 to 0.25 fine LSB when the ramp current
starts (hand runs on the schematic at the five corners). Against the 0.1 fine LSB target the slow
corners miss: the reference loop is still recovering from the reset edge (VTOP dips several millivolts
when VRAMP is discharged, then settles in about 1.5 us at slow). It is at most 0.3 fine LSB at the
earliest crossing, about 0.04 C, and smaller at later crossings; a smaller reset switch on BOT did not
change it. No row gates it.

## Crossed corners

Each block's shortest bench was run once outside CI at ff transistors with wcs passives (3.3 V, 120 C),
ss with bcs (3.3 V, -20 C) and ff at 120 C and 3.0 V with typical passives, on the schematic with the
0.125 V pedestal (`signoff sim` of sensor, ota, startup, ramp, release, underflow and conversion):

| Bench | ff_wcs | ss_bcs | ff, 120 C, 3.0 V |
|---|---|---|---|
| sensor dev_code_c, vsense_min_v | 0.28 C, 0.47 V | 0.12 C, 0.15 V | 0.10 C, 0.46 V |
| ota pm_deg | 69.4 | 65.6 | 67.1 |
| startup settle_us | 4.7 | failed operating point, mended: 2.6 | 4.1 |
| ramp inl_lsb, ratio (10 samples), leak_pct | 0.077, 3.987 to 4.009, 0.010% | 0.068, 3.981 to 4.009, 0.00001% | 0.051, 3.988 to 4.009, 0.0064% |
| underflow (at the corner's temperature) | UDF, CODE 0 | UDF, CODE 0 | missed, mended: UDF, CODE 0 at -20 C |
| conversion, FSTRIM 0 | 203 | 6 | 152 |

Two cases failed and were mended. At ss_bcs the start-up deck's operating point failed with the trim
plates almost floating; they got .nodeset values (and, once the core was extracted, a 1 TOhm shunt on
every node). At ff, 120 C and 3.0 V the underflow bench's 20 kOhm pull drew 9.6 uA from the hot stack and
VTOP, which overloaded the reference loop, so the comparator was not yet high at the last reset clock.
An underflow is a cold event, so the underflow rows run at -20 C at every corner. ff_wcs and ss_bcs are
corners of signoff/limos.toml, where every row is judged.

## Slope-ratio spread on the extracted core (R4-4)

With the core extracted, the ten mismatch samples a corner gave slope ratios of 3.968 to 4.035 (sigma
0.25 to 0.44% over typ, slow and fast, CI of 6813248), against 3.978 to 4.011 on the schematic at slow
with the same seeds. The seeds fall on other devices of the renumbered netlist, so the two runs sample
the same spread differently. Every sample was within 4.00 +-1%, but sigma was above the plan's 0.3%, the
largest sample left 0.005, and the fine unit sat off the four units' centroid (order D U2 U1 U3 U4 D).

Fix: each unit is two halves of 4.2u/14u (twice the area of the old 6u/10u unit at the same W/L), drawn
in one row in the order D U2 U3 U4 U1 U1 U4 U3 U2 D. Ten samples at typ gave 3.981 to 4.003, sigma 0.17%,
on the extracted core (`signoff sim ... ramp --corner typ --samples 10`), and 0.21% on the schematic. In the CI run of 5018a4c, after
the pedestal taps had renumbered the extracted devices, the ten samples gave sigma 0.245% at typ, 0.289%
at slow and 0.168% at fast (3.985 to 4.019): every sample holds the row, and the 0.25% target is missed
at slow. Ten samples estimate sigma only to about +-25%, and the seeds fall on other devices with every
renumbering, so we did not chase the slow figure further.

## Drawing the core

Layout failures met while drawing limos_core in Magic, each with its fix:

- A second copy of a generated cell was refused ("Can't place a cell on an exact copy of itself"), since
  each copy was placed where the last one sat before its move. Each is now placed at its target.
- M1.d: the unused gate pads of short fingers were 0.07 um2, under 0.09. They are drawn out.
- M2.d: the end vias sat just outside the VDDA rail, which is now longer.
- M2.b: a gate via stack sat 0.19 um from a source riser; the pad is 0.6 um with the stack at its far end.
- NW.e1: a thick-oxide N+ ring needs 0.62 um of NWell around it; the rings use thin-oxide ties.
- nmosi.b and nmosi.c: the isolated P+ ring sat 0.97 um from the nBuLay edge (1.24 needed) and 0.32 um
  from the NWell (0.39 needed). The isolboxes grew to 8.6 x 15.6 um, which the schematic now carries.
- Magic's hierarchical extraction left the isolated NMOS bodies on a floating net, and `flatten
  -nolabels` lost the top cell's labels. The GDS is flattened in KLayout, keeping the top cell's labels,
  and then extracted.
- Each poly resistor's body node carried only capacitance, which made ngspice's operating point
  singular. Half of each body's capacitance goes to each end.
- Magic's `getnode` does not work in batch mode; the isolbox terminals are traced in the GDS by KLayout.

- Redraw for the sink unit and the ramp halves (schematic of 1585489): its first build had zero DRC
  errors and passed the pex comparison, so it met no layout failure. Before relying on the hv PCell,
  single devices were drawn in Magic with l = 8u, 14u and 20u and w = 14u: each is one gate of that
  length and width in the GDS and in Magic's extraction. The 10 um limit is the KLayout PCells' (maxW and
  maxL of 10u in the kit's sg13g2_tech.json), not the Magic generator's, so no device is split in series.

- Pedestal taps (schematic of 6259f71): XR3 to XR6 lie in one row over XR2, leftwards from its right end
  (PB1), with each tap's 10u/0.5u switch turned to lie over its segment. Three failures on the way:
  - netlist.py found no VRAMP port: with PT0_HVB and PT1_HVB the schematic's `.subckt` line, which xschem
    comments out for a top cell, wraps onto `*+ VRAMP`, and the port reader joined only `+` lines. It now
    joins commented continuations too.
  - The PB2 label was placed before the Metal2 wire under it, so Magic put it on TopMetal1: the MIM top
    plates (VRAMP) were named PB2 and PB2 got a generated name. Labels now follow the wire they name.
  - XR4 runs 2 um beside XR2, and Magic extracted a capacitance between the two body nodes (0.075 fF).
    netlist.py split only one of them onto its ends, so the other node carried only capacitance, and
    core_ramp's operating point was singular there ("check node xcore.a_16594_1150#") and needed
    ngspice's transient fallback at typ, slow and fast. A capacitance between two bodies now goes in
    quarters between their ends; the fallback is gone and slope_ratio_core reads 3.9963, 3.9966 and
    3.9957 at typ, slow and fast (`signoff run signoff/limos_core.toml`).
  - The taps were then lengthened from 20 mV to 30 mV steps (the trim search needs that much at ff_wcs,
    see "Pedestal taps"), and the longer row reached PA's link to XR2: XR6's VSS drop on Metal2 shorted PA
    to VSS, and PB2's Metal2 riser missed the switches' jog track. XR6's end now drops on Metal3, and the
    jog track runs on to PB2's riser.

The core is 422 x 63.4 um (26,757 um2) with 1,007 fF of extracted wiring, every device under the MIM array.

## Drawing the comparator

layout/limos_cmp.tcl reads limos_cmp's devices, sizes and nets from its netlist and places fingers by a
plan of rows; tracks, columns, rings and strips follow from it. Failures met, each with its fix:

- Fingers of 11u/2 were drawn 5 um wide (Tcl's integer division): LVS read W=10 for 11. Sizes are
  divided as reals.
- LU.a: P+ in the well lay more than 20 um from a tie in a 153 um row of units (first design). A tie strip
  runs across each section between every two rows.
- Cnt.b: a strip's contact row ran into the ring side's. Its contacts stop 0.6 um short of the sides.
- Dummies with their gate on the body and their stripes on a signal net were not dropped by LVS; only
  fully shorted ones are. A dummy's gate sits on its own stripe's net (VGS = 0), a source where possible.
- The first routing took every column to the block's right edge: the extracted delay was 158 to 179 ns
  against 56 to 63 ns on the schematic (first design), most of it stage1's 70 fF of wiring. Columns now
  sit at the middle of their risers, and the rows keep stage 1 and 2 together.
- On the settled design, INP moved 0.47 to 0.52 mV in the microsecond before the crossing (0.003 mV on
  the schematic): 1.3 fF from stage1, whose column ran beside INP's. INP's tracks now lie outermost in
  their channels beside a supply track, its column 3 um from any other and out through the top: 0.013 to
  0.049 mV. Stage1's coupling had been positive feedback; the delay rose by 10 to 14 ns.
- Each stripe rises or drops to the channel where its net's gates land, which keeps stage1, the mirror and
  stage2 in the channel between the wells.
- With the followers' wells on their sources (sizes of 688e9dd) each follower needs a well of its own.
  As two sections one above the other with M5's below, INP's column crossed M6's INNF well and ran beside
  INN's column: INP moved 0.041 to 0.094 mV. The followers now sit side by side in the top row, each
  PCell in its own NWell and n+ ring, which joins its outer stripes: 0.002 to 0.009 mV, and 7,351 um2
  instead of 8,493.
- Dropping each net's wiring capacitance in turn, stage1's cost 34 ns of the 44 that all wiring cost.
  M15 (its gate on stage1) now sits beside the mirror group. Extracted delay at the fast slope 125 to
  149 ns over typ, slow and fast (schematic 108 to 116 ns at typ); conversion at typ: code 76 against 75
  with the schematic comparator, crossing 25 ns later, VSENSE's move 0.016 mV as on the schematic
  (`signoff sim signoff/limos.toml conversion --corner typ`).
- A Tcl error left the previous GDS in build/layout, and a signoff run passed on it. The rule now removes
  its target first.

## Start-up locked with the cascodes off

The first VBN branch had a cascode. From the zero-current state VBPC sits at VDDA, every cascode is off,
VBN never rises and the start-up device pulls VBP to VSS with no current anywhere. Fix: the VBN branch is
a plain unit PMOS, which conducts as soon as VBP falls, and VBPC then follows.

## Start-up simulation stopped below VSS

With the isolbox n-wells on VTOP, the fall of VBP at start-up pushed VTOP to -0.25 V through the Miller
network, and ngspice stopped with "timestep too small" at VTOP (the isolbox model is made for reverse
bias only). Fix then: the isolation n-wells went to VDDA, which keeps them reverse biased. Once the
redesigned start-up held VTOP within 0.5 mV of VSS (below), they went back to VTOP, since on VDDA they
coupled the supply into the stack (R4-2).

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

## Reference loop redesigned: start-up and supply rejection (R4-1, R4-2, R5-4, R5-5)

The sections above describe the first loop, Miller-compensated from VBP. Its faults and the fixes, each
figure from `signoff sim` of the named bench unless a hand run (ngspice on the same deck, signoff's corner
header and cells, with one netlist edited):

1. VTOP 0.45 to 0.71 V below VSS from the zero-current state (R4-1). Cause: the Miller capacitor from
   VBP to VTOP carried the start-up's pull on VBP onto VTOP while VBPC still held the pass cascode off.
   Fix: the capacitor leaves VBP (item 2), and a second start-up device brings VBPC down with VBP.
2. VSENSE followed VDDA above about 300 kHz (R4-2, R5-4). Cause: the Miller capacitor on VBP, which
   follows VDDA above crossover. Fix: indirect compensation, Cc (2.4 pF MIM and 100 kOhm rppd) from VTOP
   into the source of an NMOS cascode in the OTA's output leg, whose gate VBNC is VSS-referred:
   VTOP/VDDA -25.8 to -27.5 dB. Two more paths were found on the way to VSENSE: the stack's isolbox
   n-wells on VDDA (VSENSE/VDDA -1.75 dB with the new OTA; their fix, the n-wells on VTOP in schematic
   and layout, gave 17.3 to 18.3 dB), and the old comparator's input pair with its n-well on VDDA, whose
   gate-to-well capacitance coupled VDDA into VSENSE (30.1 dB at typ with that well on a DC source, hand
   run). Not the VBN_SINK branch (below -45 dB). The new comparator's followers sit in wells on their own
   sources: 25.6 to 27.6 dB at the five corners (psrr bench on 532d4d6), the 30 dB target missed by
   2.4 to 4.4 dB.
3. A split-length cascode in place of a biased one (upper half gated by VREF): 28 deg. Cause: its lower
   half is in the linear region and takes half the Cc current, so the cascode's source is no low
   impedance. Fix: a real cascode on its own bias, VBNC.
4. VBNC left undecoupled: VTOP/VDDA -24 dB at 1.6 MHz, through M3's drain into the 1 MOhm node. Fix:
   0.3 pF on VBNC (-26 dB).
5. VBNC made in the OTA from a PMOS on VBP: no operating point at 120 C (fast, ff_wcs) in the startup
   bench. Fix: VBNC from a diode stacked on the VBN diode in the bias, in that branch's current: no
   current of its own, and every deck converges at the five corners.
6. With VBNC stacked on VBN the start-up detector on VBN fired late; VTOP overshot to 2.95 V and settled
   in 16.8 us at slow. Fix: the detector senses FB, and a third device lifts VBNC while the start-up is
   on, so the OTA has its tail and cascodes before the pass device conducts: 15.2 us at slow. Sizes from
   0.5u/10u to 0.5u/80u for the VBP pull give 14.7 to 16.6 us (hand runs): a broad optimum.
7. Half the OTA tail for more phase margin made the start-up slew-limited (VTOP rises at I_tail/Cc,
   13.8 us at typ). Fix: tail kept at 0.9 uA, the margin from a smaller mirror (3u/5u, +5 deg).
8. 1-2 pF on VTOP, as planned in the architecture's section 7.2: 46 deg at 1.35 pF, 31 deg at 2.4 pF,
   for 1 dB more rejection, since with indirect compensation the second pole falls with the load. Fix:
   0.6 pF.
9. A clamp in the start-up path (a PMOS gated by VTOP in series with the VBP pull) lost the operating
   point at typ; dropped.

Cost: ref_startup 6.3 to 15.6 us (5.1 us at typ before; VTOP slews at I_tail/Cc), ota_phase_margin 60 to
66 deg, VTOP's start-up overshoot 2.48 V at typ and 2.77 V at slow (2.1 to 2.3 V before; no row bounds
it), and the OTA and bias take 5.85 uA as before (hand operating point at typ).

## Ramp bench's current core had floating trim plates (R4-6)

In the ramp bench the third core (xunit, which measures the unit current) has reset and trims tied off,
so its trim plates T0..T3 touched only their capacitors and two off switches. In the Newton solution
leakage held them near its BOT (84.8 to 87.5 mV against 94.1 mV, typ sample 2 on the extracted core of
0005924); the transient operating point, forced with `.options gminsteps=0 srcsteps=0`, left them at
-0.34 to -0.38 V. Fix: the bench holds them at the held ramp's 0.5 V, as it holds the leakage core's
plates, so their capacitors carry no voltage. The unit currents that vunit measures moved by at most
0.001% at fast (i_fine_na 564.2896 to 564.2877, i_fast_na 2254.640 to 2254.617), below the runs' reltol
of 1e-4; turning xunit's trim switches on instead, which puts the plates on its BOT, moved them as little.

The fallback itself ("Note: Transient op finished successfully") did not appear here, before or after the
fix: not in 10 samples at typ, slow and fast on the extracted core of 0005924, nor at fast on the
extracted core of 16b87e8 (the circuit of the CI runs from 27b6e06 to 16b87e8) or the schematic of
1585489, nor in 300 op-only copies of the fast decks (10 samples, 10 element orders each; 100 of 0005924,
200 of 16b87e8). Every operating point of these runs needed dynamic gmin stepping, as did one with the
two extra cores taken out, and most first print "singular matrix: check node xcore.pa", the pedestal's
node between its two kit resistors, whose model warns during the iterations that V(i1,c) exceeds its
vmax. The figures at fast: ratio 3.99916 and inl_lsb 0.0847 before and after (samples 3.98815 to 4.00303
and 0.0832 to 0.0867 before and after), leak_pct 0.0106163% before, 0.0106166% after (samples 0.0103974
to 0.0109481%, then 0.0103976 to 0.0109483%).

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

## Comparator at a quarter of its current, without kick (R4-7, energy goal)

The energy goal (11.8 uA of analog current in a fast conversion at typ, 0.5 nJ) left the comparator
about 3.5 uA; it drew 16.4 uA while INN was below INP and 9.9 uA above (hand run, the comparator on its
own supply), and the whole analog 22.0 uA (signoff sim of the current bench at typ on 9db0837). Two
causes: a 16-unit tail and 8-unit stage 2, and the follower that clamped stage 1 from OUT, which fed
stage 1 the NMOS mirror's copy of the tail current, so the tail was paid twice until the crossing.
The same run gave vsense_move_mv 0.31 mV, and VSENSE had already risen 2 mV from the release on: the PMOS
pair's tail followed VRAMP until the crossing (the INN device carried it), and the INP device's
gate-source capacitance carried that slope into the 1 MOhm sensor node, on top of stage 1's swing
through its Cgd. Fix, a new topology on the same ports: a PMOS source follower on each input (one
mirror unit each), an NMOS pair whose INP side carries the whole tail until the crossing, so the tail
stands still and that side's drain is the mirror diode, and stages 2 and 3 that draw current only after
the crossing. INP sees only a follower's gate whose source, drain and well stay still.

- A first cut with a 2-unit tail was slow, 188 to 195 ns at the fast slope (hand runs, -20 to 120 C):
  stage 1 falls about 0.95 V from VDDA to the stage-2 trip on a 30 fF node. Fix: a 4-unit tail and a
  stage-2 device of half the diode's W/L and area, 115 to 123 ns.
- With the followers' wells on VDDA, the INP follower's gate coupled VDDA into VSENSE at -15 dB (hand AC
  run with the comparator's supply and bias moved together; the old comparator -20 dB), enough alone to
  fail sensor_supply_rejection once the reference is mended. Fix: each follower in its own n-well on its
  source, -35 to -37 dB at the five corners.
- Without the body effect the followers sit 0.3 V lower, and with their drains on a shared NMOS bias
  diode the INP follower kept 0.07 V of VSD with VSENSE pulled to 0 V (underflow), 0.22 V at the coldest
  VSENSE. Fix: the followers drain to VSS and VBN comes from one more mirror unit (7 units in all).

Signoff sim at typ on 688e9dd: ivdda_ua 10.45 (0.441 nJ), vsense_move_mv 0.017 (0.0096 at fast and
0.012 at ff_wcs; the old comparator 0.31 to 0.43 mV in that deck and hand copies of it), comparator delay 112.5
to 116.2 ns and offset 1.19 to 1.73 mV from -20 to 120 C (model bench). At slow and ss_bcs VRAMP crosses
within a microsecond of the release, and vsense_move_mv (6.0 and 8.4 mV) holds the core's release
transient, 5.3 and 7.5 mV with the comparator's INP on an ideal buffer. The core also leaves VSENSE
0.28 mV above its operating point after the release (typ, 85 C, FSTRIM 6, same with the buffer), which
the model's sensor table does not hold: the model's fast crossing comes about 4 ns early, and at 85 C,
where the crossing is 5.5 ns after a clock edge, the model reads 1 LSB low (model_vs_transistors 1).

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

With the drawn core extracted (Magic's wiring capacitance, 26 MIM units, the pedestal and trim switches)
and the operating point held as above, the same commands through `make pex CORNER=typ TEMP=27 FSTRIM=7`
took 33 s for a fast conversion (CODE 113) and 114 s for a fine one (CODE 444) on a built tree, while
nothing else ran.

Every whole-circuit run simulated to the end of its range, although the logic has finished at DONE (R4-8).
The conversion and underflow decks now stop 50 ns after DONE (`stop when v(done) > 0.7`, then a second
stop 50 ns on and `resume`); CODE, OVF and UDF are still sampled 25 ns after DONE, and an overflow raises
DONE at the range's last clock, so it stops too. On commit 0005924 (core redrawn), `time make sim
CORNER=typ TEMP=27 RANGE=fast` took 45.9 s before and 25.7 s after (CODE 118), and RANGE=fine 131.5 s
before and 74.4 s after (CODE 465); one run each, load average about 1 from other work. Before and after
print the same figures to ngspice's last digit, in those two runs, a fine overflow (typ, 120 C, FSTRIM 15:
CODE 1023, OVF), the underflow bench (slow, -20 C) and the supply bench at typ, except vsense_mv (next
note). The supply bench took 126 s before and 65 s after with three workers.

## CI past its CPU budget

The first green CI of this work (commit 663558b, fresh clone, 8 cores) took 23 min 25 s and 160 CPU-minutes
by the `user` line of `time bash .ci/run`, against 150. The third search conversion at the top pedestal
tap (24 fast conversions in all), the ten-sample sensor rows and the core's extra devices had added to
what the stopped conversions saved. Single runs of that CI's decks, timed with /usr/bin/time: a fast
conversion 23 to 25 s, a ramp deck 28.5 s (35 runs), a model comparator run 9.9 s, a release run 10.0 s.
The comparator run stepped at 1 ns and the release and ramp runs at 5 ns, with no digital events to
need it. Fixes, each checked on the figures it feeds:

- The model's comparator runs step at 5 ns (2.7 s; the delay moves by 0.1 ns), its release and ramp runs
  at 20 ns (4.9 s; the release steps agree to 0.1 uV), and the fine ramp run, which fed only a printed
  cross-check of the capacitor, is gone. The model bench at typ prints the same error_fine_model
  (0.2617 C) and model_vs_transistors (0) as before.
- The ramp deck carried two more cores for the leakage and the fine current in all four transients of
  every sample. They moved into an operating-point deck of their own (bench leak), which gives the same
  leak_pct (0.010612% against 0.010616% at fast), and the ramp deck now takes 12 s a run. The 0.05%
  leakage budget of DR12 became the row ramp_leakage.

The CI of 5018a4c then took 19 min 46 s and 132 CPU-minutes, and the CI of 4c6c6f0, whose tap search
converts at the top tap only at ff_wcs, 20 min 5 s and 131. A conversion's own time does not fall with a
coarser print step: the d_cosim clock's edges set ngspice's steps (a fast conversion took 23 to 28 s at
5, 10 and 20 ns).

## CI past its CPU budget again (issue 12)

With the comparator drawn and extracted in every bench, the reference loop redesigned and fast
conversions holding 32 more reset clocks after power-up, the CI of 7aead90 took 172.2 CPU-minutes and
that of b9ca795 170.5. A fast conversion at typ took 44 s of CPU through the current bench (25 s on
4c6c6f0). Cuts, each checked on the figures it feeds:

- The whole-circuit decks' step capped at 20 ns instead of 5 ns: the same code and a crossing 0.1 ns
  apart at typ, 15% less CPU (current bench on 1279508). With the new circuit the 20 ns cap does cut
  steps, where the old one did not (above).
- range_q follows RANGE through the power-on count, so a fast conversion after power-up no longer holds
  1.6 us (of 7.6 us simulated).
- Conversions that two benches of one run ask for are simulated once (limos/convert.py): the sweep and
  model benches' full-scale search at every corner, the supply bench's where 3.3 V is the corner's
  supply, the trim points, and the model's check temperatures, now five of the sweep's (-20, 0, 45, 85,
  120 C instead of -20, 15, 50, 85, 120 C). The first bench to claim a deck's inputs runs it; the key is
  the deck's text and the content of every file it includes and of the compiled logic, comments and paths
  left out, so a mismatch sample's seed or a fault's patched netlist is another run. At typ the supply and
  sweep benches run side by side simulated 13 conversions instead of 17, with the same codes.

## Comparator decision kicked the shared bias (CI of 7aead90)

The first CI with the redesigned comparator failed ramp_inl at every corner (2.2 to 14.2 LSB) and
ref_startup at typ (no settling within 40 us), and slope_ratio lost a sample at slow to a time step too
small at the stack's isolbox. Cause: at each decision OUT swung 3.3 V in nanoseconds, and the output's
pull-up, a VBP/VBPC-biased unit, went from no current to its unit current. Its channel charge and 1.0 fF
from OUT to inpf and 0.4 fF from OUT to VBPC in the drawn comparator kicked VBP, VBPC and VSENSE
(12 mV), and the core's ramp mirror with them (VRAMP 0.54 mV within 25 ns of the decision). In the
startup bench, whose VRAMP sits 7 mV below VSENSE, each kick flipped the comparator back: a relaxation
oscillation of VTOP (+-17 mV, 7.9 us period). Removing the two coupling capacitors from the extracted
netlist by hand took the VRAMP glitch to 0.07 mV and the VSENSE dip to 0.2 mV (ramp deck at typ). Fix:
the output stage is an inverter driven by stage 2 (pull-up M18 1u/4u, enabled by M17 from the bias-off
detector), which touches no bias line; in the layout OUT's column and tracks keep away from inpf, VBP and
VBPC (quiet nets), and M18 moved beside M15. ramp_inl 0.13 (typ) and 0.22 LSB (slow), startup 10.8 us
at typ (signoff sim on 1279508); the delay rose to 139 to 171 ns (limos_cmp.toml, row 200 ns) since
stage 2 now drives the inverter's threshold instead of one unit current.

## make sim with TEMP failed on a fresh tree (issue 20)

On a fresh clone of 7bd9be1, with TMP and TMPDIR unset, the README's first command
`make sim CORNER=typ TEMP=27 RANGE=fast` stopped in `make rtl` with exit 2 and no code: "iverilog: Error
opening temporary file 27/ivrlg...". Cause: make exports a variable given on its command line to every
recipe and hands it to `$(MAKE) -C rtl` through MAKEFLAGS, and iverilog takes TEMP as its temporary folder
where TMP and TMPDIR are unset. CI missed it because it built with `make all`, with no TEMP, and never ran
the README's first command; once build/rtl exists the command works. Check: .ci/run now runs that command
on the clean tree with TMP and TMPDIR unset before anything else builds, and fails on a non-zero exit or
output without `CODE =`; on a fresh clone of ee41908 (the check, before the mend) it failed with the same
iverilog error. Fix: `unexport TEMP` in the top Makefile and in rtl/Makefile; `unexport` in the top one
alone still fails in rtl/, which gets TEMP through MAKEFLAGS. The scripts still get it as --temp. With both,
the same command on a fresh tree gave CODE 119 (typ, 27 C, FSTRIM 7). The one make that a tool starts,
the flow bench's ORFS make, gets no TEMP either: flow/run_flow.py clears MAKEFLAGS before it calls ORFS.

## VSENSE figure read before it settled

The conversion deck printed VSENSE at the run's last point as vsense_mv. After DONE the ramp resets and
VSENSE recovers from the comparator's kick over about 2 us, so where DONE came late the last point still
carried the kick: 925.540 mV against 925.725 mV settled in the fine overflow above (0.9 us after DONE).
With the run now ending 50 ns after DONE, the deck prints VSENSE at the operating point, the level it
settles back to: 487.2147151 mV against 487.2147129 mV at the range's end at typ, 27 C (schematic run).

## Ramp window and the comparator's kick

The ramp bench fitted its INL over 0.15 to 1.05 V, and its comment said the sensor's span lay inside at
every corner. The datasheet's INL curves showed otherwise: VSENSE at 120 C is 1.074 V at ff_wcs, and
0.150 V at -20 C at ss_bcs, on the window's edge (CI run of 6813248). The window is now 0.14 to 1.1 V,
and ramp_inl at ff_wcs rose from 0.077 LSB (CI run of 6813248) to 0.161 LSB (CI run of 6770c4f). The
same curves show that most of each corner's INL is the comparator's kick, a spike of 0.06 to 0.15 LSB
where VRAMP passes VSENSE in the bench, after which the code is already decided. The figure keeps it, so
it is an upper bound on the ramp's own INL.

## Real-number model against the transistors

The model (model/limos_analog_model.sv) takes its parameters from block runs at the corner: the sensor's
DC sweep (VSENSE, VPED and both ranges' currents at 1 C steps), the ramp's slope at two FSTRIM settings
(the capacitor line), the ramp's start at its release across temperature, and the comparator's delay at
the fine and the fast slope (delay and offset). Its first cut read fast codes 1 LSB low at four of five
temperatures at typ, the crossing 33 to 51 ns early against the whole-circuit conversions. Three causes,
each found by comparing the model's crossing time with the conversion's (schematic runs, typ):

1. The comparator run drove INP from an ideal source. On the sensor's own output, near 1 MOhm, the
   input pair's kickback adds about 18 ns: delay 59 ns and offset 1.6 mV at -20 C, against 41 ns and
   0.8 mV. Fix: the comparator run takes INP from a core instance's VSENSE.
2. The ramp's start above the pedestal, the step of its first 0.2 us, grows with temperature: 0.54 mV at
   -20 C, 1.44 mV at 27 C and 3.1 mV at 120 C in the fast range. Fix: the release is measured at -20, 50
   and 120 C.
3. The logic latches RANGE at START, one clock before the release, and the steering move dips BOT by
   about 2 mV just as the ramp starts; every whole-circuit conversion then started from the fine range
   after power-up. Fix: the release is measured with RANGE held and with RANGE moved one clock before, both
   against BOT before the move, and the model takes the moved step when RANGE changed within 0.5 us of
   the release. The model's fast crossings then lie within 2.1 ns (0.04 LSB) of the transistors' at the
   five temperatures, so a code differs only where a crossing falls within a few ns of a clock edge.

After a range change the first conversion's ramp started up to 1.7 mV away from a steady one's at 120 C
(0.4 C in the fine range at typ), and the datasheet told users to discard it (R4-5). Cause: the steering
switches move at START, one clock before the release, and the pedestal has no time to settle. Fix:
limos_ctrl holds the reset 32 clocks more when START brings a new range. The model's release runs then
need no moved-range case, and benches/range_change.sp (fast, fine, fine on transistors) gave the same fine
code twice, 818 at typ and 120 C, BOT 62 uV apart before the two releases (signoff sim of range_change at
aa29be7). A fast conversion after power-up held the extra clocks too, since the logic woke in the fine
range, and the conversion and underflow decks ran 1.6 us longer in the fast range, which the sign-off CI
paid in each of its fast conversions on transistors (a fast conversion at typ and 27 C simulates 5.98 us
instead of 7.58 us). A user paid it too, in the first conversion after every reset.

Fix: through the power-on count after rst_n (IDLE, not yet settled) range_q follows RANGE every clock,
so the steering and the pedestal settle with the reset, and a first START that keeps the RANGE held from
the release of rst_n is released after one clock. Two cases had to stay held. The count after each
conversion also runs in IDLE unsettled; range_q following there would let a range change between
conversions escape the hold, so a flag `powered`, set when the first count settles and cleared by rst_n
alone, limits the following to power-on. And a RANGE moved later than the first power-on clock leaves
the pedestal fewer than 32 clocks before the earliest release; a flag `moved` then makes the first START
hold whatever range_q shows (a move in the first clock leaves 32 clocks, the hold 33). The control
testbench checks a fast START after power-up in fast (1 reset clock), in fine with RANGE fast one clock
before START, and with RANGE moved in the 20th power-on clock (33 each), and fails on the old logic, on
following after conversions and without `moved` (`make -C rtl rtl-tb`: 904 checks, 0 failures). The
model bench's first fast START now takes 1 reset clock, and it checks both power-up cases against its
steady fast code at 85 C (`signoff sim signoff/limos.toml logic` at 137ce58: 2296 checks, 0 failures;
in Icarus its codes and trim words are those of the bench and logic of 7aead90). The ctrl_cosim deck
keeps its five held STARTs: RANGE is fine through the power-on count and fast from 1.905 us. On transistors at typ, 27 C, the fast conversion bench gave
CODE 76 released at 2.076 us with the comparator's edge 3.7046 us later, and with the old logic and
deck CODE 76 released at 3.677 us with the edge 3.7046 us later; the underflow bench gave UDF 1, CODE 0
at -20 C, DONE at 2.076 us (`signoff sim signoff/limos.toml current --corner typ` and `underflow
--corner typ` at 137ce58). The routed logic: 0 violations, setup slack 8.73 ns, hold slack 0.113 ns
(`signoff sim signoff/limos.toml flow` at 137ce58). benches/range_change.sp, fast from power-up, then
fine twice, at typ and 120 C: fast CODE 207, fine 818 and 818, reset clocks 65 and 33 before the fine
releases, BOT before them 325 uV apart, against 207, 818, 818 and 325.1 uV with the logic and deck of
7aead90 (`signoff sim signoff/limos.toml range_change --corner typ --at temp=120` at 137ce58). The
paragraph above quotes 62 uV from aa29be7; the circuit of 7aead90 gives 325 uV with or without this
change, and the two fine codes still agree. The fast conversion bench (`signoff sim signoff/limos.toml
current --corner typ`, timed with /usr/bin/time on cores 6-7, load average 2 to 5 from other work) took
27.0 to 35.3 s wall in four runs at 137ce58 and 37.5 to 53.4 s in three with the logic and deck of
7aead90.

## Planted fault for the model

The first circuit fault for error_fine_model drew both rhigh sections of the string as rppd of the same
resistance. At typ, fast and ff_wcs the model's fine error rose to 6.3 to 6.5 C, but at slow and ss_bcs
the unit current at -20 C rose so much that no FSTRIM setting kept the cold code above 8, so the model
bench stopped with the trim's error, which signoff counts as no value rather than a catch (first CI run
of this work). The fault now draws only Rb's rhigh section as rppd: the current loses its TC and VTOP
falls with temperature instead, which keeps the cold codes up. error_fine_model then reads 9.4 to 10.3 C at
the five corners (`signoff sim` on a patched copy).

## Readout size

The readout multiplies the centred code by GAIN in one clock, combinationally. Through the stock flow,
limos_ctrl and limos_readout synthesise to about 1,640 cells (17,100 um2), most of it the 11 by 17 bit
product, against about 60 cells for the control alone. A shift-and-add readout over 16 clocks after DONE
would take about a tenth of that, at the cost of a TEMP valid flag; it is not built.

## Tool facts met here

- In the conversion runs, whose operating point needs dynamic gmin stepping, ngspice reports the first
  `stop when` pause as "doAnalyses: Too many iterations without convergence", and the second as "pause
  requested", which an RC deck whose op needs no stepping prints at both. The stopped conversions print
  the same figures as whole ones, so the message is not a failure.
- ngspice's transient fallback for an operating point prints "Note: Transient op started" and "Note:
  Transient op finished successfully"; signoff notes the run when it finds "Transient op finished".
  `.options gminsteps=0 srcsteps=0` forces it, to see which nodes it leaves unsettled; in the ramp bench
  it finished at typ sample 2 and failed ("Transient op failed, timestep too small") at fast and slow
  sample 2 and typ samples 4 and 8.
- signoff writes the corner's and the run's .param lines after the deck's `.endc`, where the last one
  wins: a copy of a run.sp cut at `.control` runs with the deck's own defaults (fstrim=0).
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
- The kit's KLayout PCells draw at most 10 um of W or L a finger (maxW and maxL in sg13g2_tech.json); Magic's
  hv generator draws longer gates as one (l=8u and l=14u in limos_core).
- signoff sizes its pool of parallel runs by the CPUs it may use: `signoff sim ... --samples 10` starts eight
  ngspice runs at once here, and `taskset -c 0-2` keeps it to three.
- An element at the top of a deck can connect to a subcircuit's inner net by its flattened name
  (`rpull xana.vsense 0 20k`); benches use it to hold or pull inner nets of the core, which the layout
  labels in its top cell.
- `signoff sim` exits non-zero when a row is missed; scripts that only want a bench's output check for its
  printed line instead.
- A bench that no row uses is not run by `signoff run`. A deck may not set its own temperature: a row
  says `at = {temp = -20}`.
- signoff 1.6c compares no isolbox in LVS ("neither a defined subcircuit nor a device of the kit"), while
  its extractor hands a cell with an isolbox to the kit's KLayout deck, which leaves the isolbox's NWell
  terminal on the nBuLay alone. The cell takes the project's own extraction (`extracted`), which the pex
  check compares with the schematic, isolboxes included. Pending as a tool row.
- Magic's extract style for the kit must be named `ngspice()`; "ngspice" alone is ambiguous.
- `signoff run --only faults` empties build/signoff/NAME first, so the last whole run's report is lost.
- `option temp=T` inside `.control` changes the temperature for the analyses that follow, and the log
  prints "Doing analysis at TEMP" for each; the release deck uses it to take three temperatures in one run.
- In `.control`, `wrdata name_$var.txt` reads the variable `var.txt`; write `name_{$var}.txt`.
- A `.param` line whose names are replaced by a bench script must lose only those names: dropping the
  whole line lost `range=0` beside `hold=0.4` in the first model deck.
- Icarus 13 compares strings in a `case` statement wrongly ("%cmp/u operand width mismatch"); the model's
  parameter reader uses `if` and `==`.
- Icarus 13 read `$isunknown(outputs[i][j])` with variable indices into an unpacked array as X even for
  known bits; the reset test copies the element into a variable first. A `bit + bit` inside `$display` is
  one bit wide.
- A lost reset on the counter gives no X at the outputs in Icarus, since `if (X)` takes the else branch and
  the logic sits idle. The reset test therefore also counts conversions that never finish (reset_stalls).
- ORFS looks for openroad and yosys under `$FLOW_HOME/../tools/install`, which is empty here;
  flow/run_flow.py passes OPENROAD_EXE and YOSYS_EXE from PATH. Variables of a calling make reach ORFS
  through MAKEFLAGS, so the script clears MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES first.
- At 50 ns, ABC's default speed map gave 2,183 cells with 26 buf_8 and buf_16, and a 4 min 43 s detailed
  route; ABC_AREA = 1 gives about 1,740 placed cells and a 3 to 4 minute flow with no loss of slack. At 45%
  utilisation the router took 7 iterations and still had 2 violations in its 5th and 6th; at 40% it needs 5.
- Two CI runs of the same circuit (27b6e06 and ec2a1e5, whose code differs only in how the model bench takes
  a maximum) agree in every row to the fourth digit except supply_shift, which moved by up to 0.0015 C
  at each corner (0.0999 and 0.0984 C at typ), and ref_startup, by up to 0.01 us at typ and slow. The
  cause was not looked for; the documents quote the run that they name.
