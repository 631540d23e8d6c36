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

Figures from the CI run of `make test` (`signoff run signoff/limos.toml`) on the commit that carries
this table, all on the schematic (no layout is extracted yet). "pending" rows are listed in
signoff/pending with their reason.

RESULTS_TABLE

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
