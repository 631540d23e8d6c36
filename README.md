# LIMOS

LIMOS is a MOS-only temperature-to-digital converter in IHP SG13G2 for line-scan image sensors. A stack
of diode-connected sg13_hv devices in weak inversion senses temperature, and a single-slope converter
turns its voltage into a 10-bit fine code in 51.2 us or an 8-bit fast code in 12.8 us, clocked at
20 MHz from a 3.3 V analog and a 1.2 V logic supply. Each part is trimmed at two temperatures, with one
GAIN and OFFSET pair per range.

This is the first cut: every block is a transistor schematic, the control logic runs as RTL inside the
whole-circuit simulation, and nothing is drawn yet.

## Block diagram

```
 VREF 1.2 V ──► limos_ota ──VBP──► limos_bias: pass PMOS + cascode ──► VTOP = VREF (1 + Ra/Rb)
                  ▲                 Ra/Rb string (rhigh + rppd) ──FB──┘     │
                  └──────────────────── FB                                  ▼
                                    VBP, VBPC, VBN_SINK ──► limos_core: P diode, N diode, N diode ──► VSENSE
                                                                        long-L NMOS sink
                                                            4 cascoded unit PMOS, steered ──► VRAMP
                                                            22.4 pF cap_cmim, NMOS reset      │
 RST, RANGE (1.2 V) ──► limos_upshift x2 ──► RST_HV, RANGE_HV/B                               │
                                                                                              ▼
                     limos_cmp (INP = VSENSE, INN = VRAMP) ──CMP_HV──► limos_dnshift ──► CMP (1.2 V)
                                                                                              │
 CLK 20 MHz, RST_N, START, RANGE ──► limos_ctrl (SystemVerilog): 2-FF sync, level stop ◄──────┘
                                     ──► CODE[9:0], DONE, OVF, UDF, RST, RANGE
```

The ramp starts at VSS when RST falls and rises at I/C; the counter runs until the synchronised
comparator output is high. The code is therefore VSENSE C / (I Tclk) plus a fixed latency that the trim
removes.

## Results

All figures are on the schematic, since no layout is extracted yet. Pending rows are listed with their
reason in signoff/pending.

| Row (limit) | typ | slow | fast | Status |
|---|---|---|---|---|
| error_fast_trimmed, fast range after trim (at most 3 C) | 0.65 C | 1.09 C | 1.88 C | met, schematic only |
| whole_typ, project row (at most 3 C, typ) | 0.65 C | | | met |
| window_low, fast code at -20 C (at least 1) | 93 | 74 | 94 | met |
| window_high, fast code at 120 C (at most 254) | 223 | 254 | 185 | met, no margin at slow |
| span_half (at least 0.5) | 0.508 | 0.703 | 0.356 | pending |
| sensor_linearity, VSENSE (at most 1 C) | 3.43 C | 3.37 C | 3.51 C | pending |
| ramp_inl, fine (at most 1 LSB) | 0.020 | 0.017 | 0.050 | met |
| slope_ratio, 10 samples a corner (4.00 +-1%) | 3.98 to 4.01 over all 30 samples | | | met |
| supply_shift, 3.0 to 3.6 V (at most 2 C; stretch 0.5 C) | 0.05 to 0.11 C over the corners | | | met, stretch met |
| analog_current (at most 150 uA, typ) | 22.4 uA | | | met |
| ota_phase_margin (at least 45 deg) | 67.4 | 70.8 | 64.9 | met |
| ref_startup (at most 20 us) | 2.50 us | 2.51 us | 2.77 us | met |
| cmp_low_at_release, project row (DR2) | 0 | 0 | 0 | met |
| error_fine_model, model_vs_transistors | | | | pending: no model yet |
| logic_bench, logic_reset, flow rows | | | | pending: not built yet |

The run is `.ci/run` on a fresh clone of commit 4c2b2ae (2026-12-24, 4 min 22 s on 8 cores): pytest
52 passed, then `signoff run signoff/limos.toml`, SIGNOFF OPEN with every failure on the pending list.
The planted fault "start-up device removed" was caught. Other figures of the same run: sensor span
584 to 611 mV, VSENSE at -20 C 0.19 V (slow) to 0.44 V (fast), code-equivalent sensor deviation
(VSENSE over the ramp current) 0.04 C, 0.50 C and 0.72 C, ramp leakage at most 0.016% of the ramp
current (fast corner, 120 C).
A second `.ci/run` on a fresh clone of commit 6625371 (the same circuit, documents changed only)
took 3 min 17 s and gave the same figures and the same SIGNOFF OPEN.

## Use

Two commands do all the set-up on a fresh machine (Python packages from requirements.txt, xschem
netlists, the compiled logic):

```
make sim CORNER=typ TEMP=27 RANGE=fast     # one whole conversion on transistors; prints the raw code
make test                                  # pytest, then signoff run on every configuration in signoff/
```

| Target | What it does |
|---|---|
| `make sim CORNER=slow TEMP=120 RANGE=fast` | one whole conversion at a corner (typ, slow, fast), a temperature (-20 to 120 C) and a range (fine, fast) |
| `make sweep RANGE=fast` | eight temperatures at every corner, trimmed at 25 and 100 C; prints the error after trim per corner and temperature |
| `make trim T1=25 T2=100 RANGE=fast CORNER=typ` | two conversions; writes GAIN and OFFSET for the range to build/trim/words_CORNER.txt |
| `make crossing PROCESS=ff PASSIVES=wcs` | the trimmed sweep with transistors and passives of different corners, by hand |
| `python3 -m limos.trim --readout --words FILE --range fast --code 97` | applies the words to a raw code |

A wrong corner, temperature or range is refused with a message, and nothing is run.

The readout arithmetic is `T = (CODE - 2^(N-1)) GAIN / 2^14 + OFFSET / 2^8` with N = 10 (fine) or 8 (fast),
GAIN unsigned 16 bit, OFFSET signed 16 bit, a signed 24-bit accumulator and TEMP in 1/256 C, rounded
half up and saturated at the ends.

## Sign-off

The project is judged by `signoff`, the sign-off command installed on the machine (`signoff help`),
which the project needs and does not contain. `signoff/limos.limits.toml` holds the specification's
limits and is locked; `signoff/limos.toml` adds the cells, the benches and the project's own rows. Only
a run whose last line reads SIGNOFF PASS is signed off. What is not met yet stands in signoff/pending,
which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: limos_ota, limos_bias, limos_core, limos_cmp, limos_dnshift, limos_upshift |
| spice/ | limos_analog, the leaves wired |
| rtl/ | limos_ctrl and its d_cosim wrapper; rtl/tb holds the Icarus testbench |
| benches/ | ngspice decks of the benches |
| limos/ | trim, measurements, conversion runs and the make targets' scripts |
| scripts/ | the crossed-corner sweep |
| tests/ | pytest; inputs in tests/cases |
