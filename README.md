# LIMOS

LIMOS is a MOS-only temperature-to-digital converter in IHP SG13G2 for line-scan image sensors. A stack
of diode-connected sg13_hv devices in weak inversion senses temperature, and a single-slope converter
turns its voltage into a 10-bit fine code in 51.2 us or an 8-bit fast code in 12.8 us, clocked at
20 MHz from a 3.3 V analog and a 1.2 V logic supply. Each part sets its full scale (FSTRIM) once and is
trimmed at two temperatures, with one GAIN and OFFSET pair per range, and the readout logic turns each
code into a temperature in 1/256 C. The datasheet is [docs/datasheet.md](docs/datasheet.md).

Every analog block is a transistor schematic, the control logic runs as RTL inside the whole-circuit
simulation, and the core (sensor stack, ramp mirror, pedestal and trimmed ramp capacitor) is drawn in
Magic and simulated from its extraction. A real-number SystemVerilog model of the analog part, with its
parameters taken from block runs at each corner, runs with the logic in Icarus for the records that are
too long for transistors (the fine range over -20 to 120 C in 1 C steps). The logic (control and
readout) goes through the kit's stock OpenROAD flow.

## Block diagram

```
 VREF 1.2 V ──► limos_ota ──VBP──► limos_bias: pass PMOS + cascode ──► VTOP = VREF (1 + Ra/Rb)
                  ▲   ▲ VBNC        Ra/Rb string (rhigh + rppd) ──FB──┘     │  0.6 pF MIM
                  │   Cc: VTOP into the output cascode's source (indirect)  │
                  └──────────────────── FB    start-up on FB: VBP, VBPC down ▼
                                    VBP, VBPC, VBN_SINK ──► limos_core (drawn): P diode, N diode, N diode
                                                              long-L NMOS sink beside its diode ──► VSENSE
                                                            4 cascoded unit PMOS in halves, steered ──► VRAMP
                                                            cap_cmim: 11 fixed units + FSTRIM 1, 2, 4, 8
                                                            bottom plates on BOT = pedestal Rp (0.125 V)
                                                              + PTAP 0 to 3 steps of 30 mV
                                                            reset shorts VRAMP to BOT            │
 RST, RANGE, FSTRIM[3:0], PTAP[1:0] (1.2 V) ──► limos_upshift x8 ──► RST_HV, RANGE_HV/B, FS0..3_HV, │
                                                                     PT0..1_HVB                    │
                                                                                                  ▼
                     limos_cmp (drawn; INP = VSENSE, INN = VRAMP) ──CMP_HV──► limos_dnshift ──► CMP (1.2 V)
                                                                                                  │
 CLK 20 MHz, RST_N, START, RANGE ──► limos_ctrl (SystemVerilog): 2-FF sync, level stop ◄──────────┘
                                     ──► CODE[9:0], DONE, OVF, UDF, RST, RANGE
 GAIN, OFFSET per range ───────────► limos_readout: (CODE - 2^(N-1)) GAIN/2^14 + OFFSET/2^8 ──► TEMP
```

While RST is high the ramp capacitor is shorted onto BOT, which carries four unit currents through a
resistor of the string's own mix, so VRAMP rests at a pedestal of VREF Rp / (2 Rb), about 0.125 V and free
of the string's temperature coefficient. When RST falls the ramp rises from the pedestal at I/C, and the
counter runs until the synchronised comparator output is high. The code is therefore (VSENSE - VPED) C /
(I Tclk) plus a fixed latency that the trim removes. A comparator already high in the last reset clock
gives CODE 0 with UDF; no crossing within the range gives 2^N - 1 with OVF.

FSTRIM scales C from 14.9 to 35.3 pF so that the sensor's span fills about 55% of the fast codes at every
corner; both ranges share the capacitor, so the fine-to-fast slope ratio does not depend on it. PTAP
raises the pedestal by up to three steps of about 30 mV, so that with fast devices, whose sensor sits high
above the pedestal when cold, a larger capacitor still keeps the hot end inside the codes.

## Results

The figures below are from `.ci/run` on a fresh clone of commit b73bddb, beside the project
(2026-12-25, 19 min 49 s on 8 cores, 129.7 CPU-minutes by the `user` line of `time bash .ci/run`; the
CI of b9ca795, the same circuit before conversions were shared between benches, took 170.5): pytest 191
passed, then `signoff run` on the three configurations. Every transistor bench simulates the drawn core and the drawn comparator from their
extractions; the reference loop and the level shifters are schematics. The model's figures come from
the real-number model with parameters from block runs at the same corner. Each corner chooses its own
FSTRIM and PTAP and is trimmed at its own 25 and 100 C. limos.toml and limos_core.toml end SIGNOFF OPEN,
with every miss on signoff/pending; limos_cmp.toml ends SIGNOFF PASS. The datasheet's table
(docs/characteristics.md) holds the same run's figures in full.

| Row (limit) | typ | slow | fast | ff_wcs | ss_bcs | Status |
|---|---|---|---|---|---|---|
| FSTRIM and PTAP chosen | 6, 0 | 1, 0 | 12, 3 | 2, 3 | 11, 0 | |
| error_fast_trimmed, fast range after trim (at most 3 C) | 1.00 C | 1.62 C | 0.82 C | 0.61 C | 0.79 C | met |
| error_fast_mismatch, 4 samples at typ (at most 3 C) | 0 to 0.73 C, FSTRIM 6 and PTAP 0 in each | | | | | met |
| error_fine_model, fine range after trim on the model (at most 2 C; stretch 1.5 C) | 0.28 C | 1.36 C | 0.45 C | 0.70 C | 0.45 C | met, stretch met |
| model_vs_transistors, fast codes at five temperatures (within 1 LSB) | 1 | 1 | 0 | 0 | 0 | met |
| window_low, fast code at -20 C (at least 1) | 66 | 27 | 73 | 88 | 15 | met |
| window_high, fast code at 120 C (at most 254) | 208 | 166 | 209 | 227 | 156 | met |
| span_half (at least 0.5) | 0.555 | 0.543 | 0.531 | 0.543 | 0.551 | met |
| sensor_linearity, VSENSE (at most 1 C) | 3.41 C | 3.34 C | 3.50 C | 3.41 C | 3.44 C | pending |
| code curvature dev_code_c (design target 0.4 C) | 0.17 C | 0.63 C | 0.53 C | 0.27 C | 0.12 C | target missed at slow and fast |
| sensor_headroom, VSENSE(-20 C) above the pedestal, 10 samples (at least 24 mV) | 193 to 211 mV | 69 to 87 mV | 319 to 336 mV | 355 to 373 mV | 32 to 49 mV | met |
| sensor_headroom_sigma, at ss_bcs (at most 6.0 mV) | | | | | 5.74 mV | met |
| ramp_inl, fine (at most 1 LSB) | 0.132 | 0.216 | 0.073 | 0.098 | 0.115 | met |
| slope_ratio, 10 samples a corner (4.00 +-1%) | 3.982 to 4.010 | 3.978 to 4.012 | 3.986 to 4.008 | | | met |
| ramp_leakage, every trim unit off (at most 0.05%) | 0.00001% | 0.000001% | 0.011% | 0.011% | 0.000003% | met |
| supply_shift, 3.0 to 3.6 V (at most 2 C; stretch 0.5 C) | 0.187 C | 0.134 C | 0.339 C | 0.221 C | 0.134 C | met, stretch met |
| analog_current (at most 150 uA, typ); goal at most 11.8 uA | 10.45 uA | | | | | met, goal met |
| fast_conversion_nj, goal (at most 0.5 nJ) | 0.441 nJ | | | | | goal met |
| ota_phase_margin (at least 45 deg; target 60 deg) | 58.8 | 57.3 | 62.0 | 65.5 | 55.8 | met, target missed at typ, slow and ss_bcs |
| ref_startup (at most 20 us) | 10.8 us | 15.8 us | 6.2 us | 10.4 us | 8.3 us | met |
| vtop_at_startup, VTOP's lowest point (at least -50 mV) | -0.21 mV | -0.44 mV | -0.07 mV | -0.07 mV | -0.32 mV | met |
| sensor_supply_rejection, worst 1 kHz to 10 MHz (at least 20 dB; target 30 dB) | 24.4 dB | 24.2 dB | 25.7 dB | 25.8 dB | 23.8 dB | met, target missed |
| cmp_low_at_release (DR2) | 0 | 0 | 0 | 0 | 0 | met |
| underflow_flag and underflow_code at -20 C (DR7) | UDF, 0 | UDF, 0 | UDF, 0 | UDF, 0 | UDF, 0 | met |
| logic_bench, failures of the logic's self-checking bench (0) | 0 failures | | | | | met |
| logic_reset, unknown outputs after reset in Icarus (0) | 0 | | | | | met |
| flow_violations, router violations (0) | 0 | | | | | met |
| flow_setup_slack, flow_hold_slack, slow and fast with 5% derate (at least 0 ns) | setup 8.73 ns, hold 0.11 ns | | | | | met |

The comparator's own delay td rises 1.2 to 7.1 ns and its offset 0.6 to 0.9 mV from -20 to 120 C at the
five corners (the model bench's comparator runs); at the fast range's slope of 90 mV/us that is a drift
of 9 to 15 ns, within the 25 ns asked. VSENSE moves 0.02 mV at typ in the microsecond before the
crossing (conversion bench, target 0.2 mV); at slow and ss_bcs, where the ramp crosses within a
microsecond of the release, that window holds the core's own release transient (design notes).

The drawn core (`signoff/limos_core.toml`) is 422 x 63 um (26,757 um2) with 1,006 fF of extracted
wiring. It has zero DRC errors, its extraction matches the schematic in the pex check, and its own slope
ratio is 3.996 at typ, slow and fast. The planted layout fault (isolboxes drawn 0.6 um too narrow) is
caught by DRC. LVS is pending as a tool row: signoff 1.6c's LVS reader has no isolbox. The stack's
isolbox n-wells are on VTOP. In `signoff/limos.toml` the planted circuit faults are caught: the
start-up's three devices removed (ref_startup, no start within 200 us at every corner), and Rb's rhigh
section drawn as rppd (error_fine_model, 9.3 to 10.2 C at the five corners). So is the logic fault, the
readout's rounding sign (logic_bench).

The drawn comparator (`signoff/limos_cmp.toml`, SIGNOFF PASS) is 7,404 um2 with 197 fF of extracted
wiring, zero DRC errors and an LVS match of its 26 devices. Alone, biased by kit devices, with INP behind
1 MOhm and 0.5 pF and INN ramping at the fast range's 90 mV/us, it switches 139 to 171 ns after the
crossing at typ, slow and fast (row at most 200 ns, the comparator's budget).

One whole fast conversion at typ through the current bench (`signoff sim signoff/limos.toml current
--corner typ`, one ngspice thread, core and comparator extracted) took 37.6 s of CPU on commit 1279508
with the decks' 20 ns step, against 25 s for the fast conversion of 4c6c6f0 with its schematic
comparator (README of then). Each run stops 50 ns after DONE.

The logic (limos_ctrl and limos_readout) through the stock flow is 1,756 cells on a core of 42,424 um2
(`make flow` on commit 1a8fc6d, fillers not counted); most of it is the readout's 11 by 17 bit product
(design notes).

![Error after trim](docs/error_after_trim.png)
![Drawn core](docs/limos_core_layout.png)
![Drawn comparator](docs/limos_cmp_layout.png)
![Ramp release](docs/release.png)

## Use

Two commands do all the set-up on a fresh machine (Python packages from requirements.txt, xschem
netlists, the compiled logic, the drawn core and its extraction):

```
make sim CORNER=typ TEMP=27 RANGE=fast     # one whole conversion on transistors; prints the raw code
make test                                  # pytest, then signoff run on every configuration in signoff/
```

| Target | What it does |
|---|---|
| `make sim CORNER=slow TEMP=120 RANGE=fast FSTRIM=7 PTAP=0` | one whole conversion at a corner (typ, slow, fast, ff_wcs, ss_bcs), a temperature (-20 to 120 C), a range (fine, fast), a full-scale setting (0 to 15, default 7) and a pedestal tap (0 to 3, default 0), with the extracted core |
| `make pex` | the same conversion, named for the extracted core that every bench simulates |
| `make sweep RANGE=fast` | at every corner: FSTRIM and PTAP, then eight temperatures trimmed at 25 and 100 C; prints the settings and the error after trim |
| `make trim T1=25 T2=100 RANGE=fast CORNER=typ` | the trim procedure below; writes FSTRIM, PTAP, GAIN and OFFSET to build/trim/words_CORNER.txt |
| `make crossing PROCESS=ff PASSIVES=wcs` | the trimmed sweep with transistors and passives of any two corners, by hand |
| `make layout`, `make layout-png` | draws limos_core and limos_cmp in Magic, fixes up their GDS and extracts the core in build/layout/; the pictures in docs/ |
| `make model RANGE=fine CORNER=typ` | the real-number model at a corner: block runs for its parameters, FSTRIM on transistors, then -20 to 120 C in 1 C steps; prints the error after trim at each temperature |
| `make flow` | the logic through the stock OpenROAD flow at 20 MHz; prints router violations and the worst setup and hold slack at the slow and fast corners with a 5% derate |
| `make datasheet` | the datasheet's curves and its table of characteristics, from the last `make signoff` run |
| `make plots` | the ramp release and the sensor over temperature, in docs/ |
| `python3 -m limos.trim --readout --words FILE --range fast --code 97` | applies the words to a raw code |
| `python3 -m limos.trim --choose --codes FILE --t1 25 --t2 100 --top-tap-codes 112 173` | chooses FSTRIM and PTAP from fast codes taken at FSTRIM 0 (without `--top-tap-codes`, FSTRIM alone at PTAP 0, and it says when a tap could help) |

A wrong corner, temperature, range or setting is refused with a message, and nothing is run.

### Trim

Each part (each corner and mismatch sample in simulation) is trimmed at its own two points:

1. Convert in the fast range at T1 and T2 with FSTRIM 0, the smallest capacitor, which cannot clip, and
   PTAP 0, the lowest pedestal.
2. Scale both codes by the capacitor ratio (11 + FSTRIM)/11, less a latency of 3 counts, extrapolate them
   to -20 and 120 C, and choose the setting whose span is nearest 55% of the codes with both ends inside
   8 to 247. Where the window refuses the setting whose span is nearest, convert at T1 and T2 once more
   with PTAP 3: the codes that one tap step takes off at each point (the step follows the segments' TC)
   are extrapolated like the codes, and FSTRIM and PTAP are chosen together by the same rule (of equally
   near pairs, the lowest tap). A top-tap conversion that reads UDF leaves PTAP at 0. A trim point that
   reads OVF or UDF, or a part with no passing setting, fails the trim.
3. Convert at T1 and T2 again at the chosen pair, in each range, and derive its GAIN and OFFSET.

The words file holds `fstrim N`, `ptap N` and, per range, `RANGE gain N` and `RANGE offset N`; words of two
ranges trimmed at different settings are refused. The readout is `T = (CODE - 2^(N-1)) GAIN / 2^14 + OFFSET / 2^8`
with N = 10 (fine) or 8 (fast), GAIN unsigned 16 bit, OFFSET signed 16 bit, a signed 24-bit accumulator
and TEMP in 1/256 C, rounded half up and saturated at the ends. OVF and UDF read as the ends of TEMP.

## Sign-off

The project is judged by `signoff`, the sign-off command installed on the machine (`signoff help`),
which the project needs and does not contain. Only a run whose last line reads SIGNOFF PASS is signed
off. `signoff/limos.limits.toml` holds the specification's limits and is locked; `signoff/limos.toml`
adds the cells, the benches, two crossed corners (ff transistors with wcs passives, ss with bcs), the
project's own rows and the planted faults, and simulates the extracted core. Its command benches include
the model (FSTRIM on transistors, block runs, the model in Icarus, five transistor conversions), the
logic's bench and reset test in Icarus, and the flow script (flow/run_flow.py). The flow's constraints
source signoff's SDC helper (`/opt/signoff/sdc.tcl`), as `signoff help timing` prescribes, so that port
budgets count from the clock tree's mean arrival. `signoff/limos_core.toml` judges the drawn core
alone: DRC, LVS, its extraction and its own slope ratio. What is not met yet stands in signoff/pending,
which CI prints.

The kit's latch-up rule LU.b (N+ outside a well within 20 um of a substrate tie) and its wide-metal
spacing rules (M1.e, Metal2 to 5, TopMetal2) are judged by signoff's DRC, which runs the kit's KLayout
decks that carry them. The project has no script of its own for them.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: limos_ota, limos_bias, limos_core, limos_cmp, limos_dnshift, limos_upshift |
| spice/ | limos_analog, the leaves wired |
| layout/ | the Magic scripts of limos_core and limos_cmp, their shared helpers, the GDS fix-up and the core's extraction |
| rtl/ | limos_ctrl, limos_readout, their top limos_logic, and the d_cosim wrapper; rtl/tb holds the Icarus testbenches |
| model/ | the real-number model of the analog part and its testbenches with the logic |
| flow/ | the OpenROAD flow's configuration, constraints and script |
| benches/ | ngspice decks of the benches |
| limos/ | trim, measurements, conversion runs, the model and logic benches, and the make targets' scripts |
| scripts/ | the crossed-corner sweep, the plots, the datasheet's generator and the layout picture |
| tests/ | pytest; inputs in tests/cases, planted faults in tests/faults |
| doc/, docs/ | the design review table; the datasheet and its curves |
