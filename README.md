# LIMOS

LIMOS is a MOS-only temperature-to-digital converter in IHP SG13G2 for line-scan image sensors. A stack
of diode-connected sg13_hv devices in weak inversion senses temperature, and a single-slope converter
turns its voltage into a 10-bit fine code in 51.2 us or an 8-bit fast code in 12.8 us, clocked at
20 MHz from a 3.3 V analog and a 1.2 V logic supply. Each part sets its full scale (FSTRIM) once and is
trimmed at two temperatures, with one GAIN and OFFSET pair per range.

Every analog block is a transistor schematic, the control logic runs as RTL inside the whole-circuit
simulation, and the core (sensor stack, ramp mirror, pedestal and trimmed ramp capacitor) is drawn in
Magic and simulated from its extraction.

## Block diagram

```
 VREF 1.2 V ──► limos_ota ──VBP──► limos_bias: pass PMOS + cascode ──► VTOP = VREF (1 + Ra/Rb)
                  ▲                 Ra/Rb string (rhigh + rppd) ──FB──┘     │
                  └──────────────────── FB                                  ▼
                                    VBP, VBPC, VBN_SINK ──► limos_core (drawn): P diode, N diode, N diode
                                                              long-L NMOS sink                ──► VSENSE
                                                            4 cascoded unit PMOS, steered ──► VRAMP
                                                            cap_cmim: 11 fixed units + FSTRIM 1, 2, 4, 8
                                                            bottom plates on BOT = pedestal Rp (0.125 V)
                                                            reset shorts VRAMP to BOT            │
 RST, RANGE, FSTRIM[3:0] (1.2 V) ──► limos_upshift x6 ──► RST_HV, RANGE_HV/B, FS0..3_HV           │
                                                                                                  ▼
                     limos_cmp (INP = VSENSE, INN = VRAMP) ──CMP_HV──► limos_dnshift ──► CMP (1.2 V)
                                                                                                  │
 CLK 20 MHz, RST_N, START, RANGE ──► limos_ctrl (SystemVerilog): 2-FF sync, level stop ◄──────────┘
                                     ──► CODE[9:0], DONE, OVF, UDF, RST, RANGE
```

While RST is high the ramp capacitor is shorted onto BOT, which carries four unit currents through a
resistor of the string's own mix, so VRAMP rests at a pedestal of VREF Rp / (2 Rb), about 0.125 V and free
of the string's temperature coefficient. When RST falls the ramp rises from the pedestal at I/C, and the
counter runs until the synchronised comparator output is high. The code is therefore (VSENSE - VPED) C /
(I Tclk) plus a fixed latency that the trim removes. A comparator already high in the last reset clock
gives CODE 0 with UDF; no crossing within the range gives 2^N - 1 with OVF.

FSTRIM scales C from 14.9 to 35.3 pF so that the sensor's span fills about 55% of the fast codes at every
corner; both ranges share the capacitor, so the fine-to-fast slope ratio does not depend on it.

## Results

REPLACED BY THE CI RUN

## Use

Two commands do all the set-up on a fresh machine (Python packages from requirements.txt, xschem
netlists, the compiled logic, the drawn core and its extraction):

```
make sim CORNER=typ TEMP=27 RANGE=fast     # one whole conversion on transistors; prints the raw code
make test                                  # pytest, then signoff run on every configuration in signoff/
```

| Target | What it does |
|---|---|
| `make sim CORNER=slow TEMP=120 RANGE=fast FSTRIM=7` | one whole conversion at a corner (typ, slow, fast, ff_wcs, ss_bcs), a temperature (-20 to 120 C), a range (fine, fast) and a full-scale setting (0 to 15, default 7), with the extracted core |
| `make pex` | the same conversion, named for the extracted core that every bench simulates |
| `make sweep RANGE=fast` | at every corner: FSTRIM, then eight temperatures trimmed at 25 and 100 C; prints the setting and the error after trim |
| `make trim T1=25 T2=100 RANGE=fast CORNER=typ` | the trim procedure below; writes FSTRIM, GAIN and OFFSET to build/trim/words_CORNER.txt |
| `make crossing PROCESS=ff PASSIVES=wcs` | the trimmed sweep with transistors and passives of any two corners, by hand |
| `make layout`, `make layout-png` | draws limos_core in Magic, fixes up and extracts its GDS in build/layout/; the picture in docs/ |
| `make plots` | the ramp release and the sensor over temperature, in docs/ |
| `python3 -m limos.trim --readout --words FILE --range fast --code 97` | applies the words to a raw code |
| `python3 -m limos.trim --choose --codes FILE --t1 25 --t2 100` | chooses FSTRIM from fast codes taken at FSTRIM 0 |

A wrong corner, temperature, range or setting is refused with a message, and nothing is run.

### Trim

Each part (each corner and mismatch sample in simulation) is trimmed at its own two points:

1. Convert in the fast range at T1 and T2 with FSTRIM 0, the smallest capacitor, which cannot clip.
2. Scale both codes by the capacitor ratio (11 + FSTRIM)/11, less a latency of 3 counts, extrapolate them
   to -20 and 120 C, and choose the setting whose span is nearest 55% of the codes with both ends inside
   8 to 247. A trim point that reads OVF or UDF, or a part with no such setting, fails the trim.
3. Convert at T1 and T2 again at the chosen setting, in each range, and derive its GAIN and OFFSET.

The words file holds `fstrim N` and, per range, `RANGE gain N` and `RANGE offset N`; words of two ranges
trimmed at different settings are refused. The readout is `T = (CODE - 2^(N-1)) GAIN / 2^14 + OFFSET / 2^8`
with N = 10 (fine) or 8 (fast), GAIN unsigned 16 bit, OFFSET signed 16 bit, a signed 24-bit accumulator
and TEMP in 1/256 C, rounded half up and saturated at the ends. OVF and UDF read as the ends of TEMP.

## Sign-off

The project is judged by `signoff`, the sign-off command installed on the machine (`signoff help`),
which the project needs and does not contain. Only a run whose last line reads SIGNOFF PASS is signed
off. `signoff/limos.limits.toml` holds the specification's limits and is locked; `signoff/limos.toml`
adds the cells, the benches, two crossed corners (ff transistors with wcs passives, ss with bcs) and the
project's own rows, and simulates the extracted core. `signoff/limos_core.toml` judges the drawn core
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
| layout/ | the Magic script of limos_core, its GDS fix-up and its extraction |
| rtl/ | limos_ctrl and its d_cosim wrapper; rtl/tb holds the Icarus testbench |
| benches/ | ngspice decks of the benches |
| limos/ | trim, measurements, conversion runs and the make targets' scripts |
| scripts/ | the crossed-corner sweep, the plots and the layout picture |
| tests/ | pytest; inputs in tests/cases, planted faults in tests/faults |
| doc/, docs/ | the design review table; the datasheet plots |
