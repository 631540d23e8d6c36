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

The figures below are from `.ci/run` on a fresh clone of commit 4c6c6f0, beside the project
(2026-12-25, 20 min 5 s on 8 cores, 131 CPU-minutes by the `user` line of `time bash .ci/run`): pytest
187 passed, then `signoff run` on both configurations. Every transistor bench simulates the drawn core
from its extraction; the other blocks are schematics, so signoff labels the figures "on the schematic".
The model's figures come from the real-number model with parameters from block runs at the same corner.
Each corner chooses its own FSTRIM and PTAP and is trimmed at its own 25 and 100 C. Both runs end SIGNOFF
OPEN, with every miss on signoff/pending. The datasheet's table (docs/characteristics.md) holds the same
run's figures in full.

| Row (limit) | typ | slow | fast | ff_wcs | ss_bcs | Status |
|---|---|---|---|---|---|---|
| FSTRIM and PTAP chosen | 6, 0 | 1, 0 | 13, 0 | 2, 3 | 11, 0 | |
| error_fast_trimmed, fast range after trim (at most 3 C) | 0.46 C | 1.62 C | 0.68 C | 0.81 C | 0.79 C | met |
| error_fast_mismatch, 4 samples at typ (at most 3 C) | 0.59 to 1.38 C, FSTRIM 6 and PTAP 0 in each | | | | | met |
| error_fine_model, fine range after trim on the model (at most 2 C; stretch 1.5 C) | 0.26 C | 1.21 C | 0.82 C | 0.86 C | 0.22 C | met, stretch met |
| model_vs_transistors, fast codes at five temperatures (within 1 LSB) | 0 | 0 | 1 | 0 | 0 | met |
| window_low, fast code at -20 C (at least 1) | 64 | 25 | 103 | 86 | 14 | met |
| window_high, fast code at 120 C (at most 254) | 206 | 165 | 241 | 225 | 155 | met |
| span_half (at least 0.5) | 0.555 | 0.547 | 0.539 | 0.543 | 0.551 | met |
| sensor_linearity, VSENSE (at most 1 C) | 3.41 C | 3.35 C | 3.50 C | 3.41 C | 3.44 C | pending |
| code curvature dev_code_c (design target 0.4 C) | 0.17 C | 0.63 C | 0.54 C | 0.26 C | 0.13 C | target missed at slow and fast |
| stack current's law d2(T ln I)/dT2 (guide, no limit) | 0.20 %/K | 0.21 %/K | 0.18 %/K | 0.23 %/K | 0.16 %/K | |
| sensor_headroom, VSENSE(-20 C) above the pedestal, 10 samples (at least 24 mV) | 193 to 210 mV | 69 to 85 mV | 319 to 334 mV | 355 to 372 mV | 32 to 48 mV | met |
| sensor_headroom_sigma, at ss_bcs (at most 6.0 mV) | | | | | 4.75 mV | met |
| ramp_inl, fine (at most 1 LSB) | 0.152 | 0.158 | 0.089 | 0.082 | 0.077 | met |
| slope_ratio, 10 samples a corner (4.00 +-1%) | 3.987 to 4.016 | 3.985 to 4.019 | 3.991 to 4.012 | | | met |
| slope ratio's sigma over those 10 samples (design target 0.25%) | 0.245% | 0.289% | 0.168% | | | target missed at slow |
| ramp_leakage, every trim unit off (at most 0.05%) | 0.00001% | 0.00001% | 0.011% | 0.011% | 0.000003% | met |
| supply_shift, 3.0 to 3.6 V (at most 2 C; stretch 0.5 C) | 0.112 C | 0.113 C | 0.130 C | 0.090 C | 0.109 C | met, stretch met |
| analog_current (at most 150 uA, typ) | 22.0 uA | | | | | met |
| ota_phase_margin (at least 45 deg) | 65.5 | 68.6 | 63.4 | 67.7 | 63.6 | met |
| ref_startup (at most 20 us) | 5.14 us | 6.78 us | 3.32 us | 5.63 us | 4.02 us | met |
| cmp_low_at_release (DR2) | 0 | 0 | 0 | 0 | 0 | met |
| underflow_flag and underflow_code at -20 C (DR7) | UDF, 0 | UDF, 0 | UDF, 0 | UDF, 0 | UDF, 0 | met |
| logic_bench, failures of the logic's self-checking bench (0) | 0 failures | | | | | met |
| logic_reset, unknown outputs after reset in Icarus (0) | 0 | | | | | met |
| flow_violations, router violations (0) | 0 | | | | | met |
| flow_setup_slack, flow_hold_slack, slow and fast with 5% derate (at least 0 ns) | setup 8.83 ns, hold 0.11 ns | | | | | met |

The drawn core (`signoff/limos_core.toml`) is 422 x 63 um (26,757 um2) with 1,007 fF of extracted
wiring. It has zero DRC errors, its extraction matches the schematic in the pex check, and its own slope
ratio is 3.996 at typ, slow and fast. The planted layout fault (isolboxes drawn 0.6 um too narrow) is
caught by DRC. LVS is pending as a tool row: signoff 1.6c's LVS reader has no isolbox. In
`signoff/limos.toml` the planted circuit faults are caught: the start-up device removed (ref_startup, no
start within 40 us at every corner), and Rb's rhigh section drawn as rppd (error_fine_model, 9.1 to
10.4 C at the five corners). So is the logic fault, the readout's rounding sign (logic_bench).

The drawn comparator (`signoff/limos_cmp.toml`) is 75 x 98 um (7,351 um2) with 189 fF of extracted
wiring, zero DRC errors and an LVS match. Alone, biased by kit devices, with INP behind 1 MOhm and
0.5 pF and INN ramping at the fast range's 90 mV/us, it switches 125 to 149 ns after the crossing at
typ, slow and fast (row at most 200 ns, the comparator's budget), and INP moves at most 0.010 mV in the
microsecond before (signoff run of signoff/limos_cmp.toml on commit 1fa91d4). Every bench of
`signoff/limos.toml` simulates its extraction.

One whole conversion on this machine, one ngspice thread, typical corner, 27 C, FSTRIM 7, extracted core,
timed with `/usr/bin/time make sim CORNER=typ TEMP=27 RANGE=...` on a built tree of commit 5018a4c (whose
conversion deck and circuit are those of 4c6c6f0) with
nothing else running: 25 s for a fast conversion (CODE 118) and 69 s for a fine one (CODE 464). Each run
stops 50 ns after DONE.

The logic (limos_ctrl and limos_readout) through the stock flow is 1,740 cells (fillers not counted) on
a 42,130 um2 core at 40% utilisation; most of it is the readout's 11 by 17 bit product (design notes).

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
