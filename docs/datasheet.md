# LIMOS datasheet

LIMOS is a MOS-only temperature-to-digital converter for line-scan image sensors in IHP SG13G2. A stack
of diode-connected sg13_hv devices in weak inversion gives VSENSE, which rises about 4.3 mV/K. A
single-slope converter compares it with a ramp that starts from a pedestal of about 0.125 V, and the
logic counts 20 MHz clocks until the comparator switches. The fine range gives 10 bits in 51.2 us and the
fast range 8 bits in 12.8 us. Each part sets its full scale (FSTRIM) and pedestal tap (PTAP) once and is
trimmed at 25 and 100 C,
with one GAIN and OFFSET pair per range; the readout turns the code into TEMP in 1/256 C.

The ramp current comes from a resistor string that is 60% rhigh and 40% rppd, so it rises about
1400 ppm/K. The code is (VSENSE - VPED) C / (I Tclk), and the rising current cancels most of the stack's
curvature in the code instead of in VSENSE. VSENSE alone stays farther from its best-fit line than the
specification's sensor-linearity row allows, which is why that row is still open, while the code's own
curvature is much smaller (Electrical characteristics).

## Pins

### Analog part (limos_analog)

| Pin | Direction | Description |
|---|---|---|
| VDDA | supply | 3.0 to 3.6 V analog supply |
| VDDD | supply | 1.08 to 1.32 V logic supply (level shifters, down-shifter) |
| VSS | supply | ground |
| VREF | input | 1.2 V reference, from the bench or the sensor's host; it must hold the value it had at the trim over temperature and supply, since a change of VREF after the trim moves the reading directly |
| RST | input, 1.2 V | ramp reset, high while idle (from limos_logic rst_ramp) |
| RANGE | input, 1.2 V | 1 fast (four unit currents), 0 fine (one), from limos_logic range_q |
| FSTRIM0 to FSTRIM3 | input, 1.2 V | static full-scale setting, adds 1, 2, 4 and 8 of 26 MIM units |
| PTAP0, PTAP1 | input, 1.2 V | static pedestal tap, adds 1 and 2 steps of about 30 mV to the pedestal |
| CMP | output, 1.2 V | rises when the ramp passes VSENSE |

### Logic (limos_logic: limos_ctrl and limos_readout)

| Pin | Direction | Description |
|---|---|---|
| clk | input | 20 MHz |
| rst_n | input | asynchronous reset, active low |
| start | input | starts a conversion after at least 32 reset clocks; ignored during a conversion |
| range | input | range of the next conversion, latched at start, and followed through the 32 clocks after rst_n |
| cmp | input | from limos_analog CMP, synchronised by two flip-flops |
| gain_fine, gain_fast | input, 16 bit | GAIN words, unsigned, C/LSB in 2^-14 C |
| offset_fine, offset_fast | input, 16 bit | OFFSET words, signed, C at mid-scale in 2^-8 C |
| rst_ramp, range_q | output | to limos_analog RST and RANGE |
| code | output, 10 bit | raw code; fast codes use bits 7 to 0 |
| done | output | high from the end of a conversion to the next start |
| ovf | output | no crossing in 1024 (fine) or 256 (fast) clocks: code 2^N - 1 |
| udf | output | comparator already high before the release: code 0 |
| temp | output, 16 bit | signed temperature in 1/256 C, valid while done is high |

## Trim words

| Word | Width | Meaning |
|---|---|---|
| FSTRIM | 4 bit | full-scale setting, one for both ranges, chosen with PTAP from fast conversions at FSTRIM 0 |
| PTAP | 2 bit | pedestal tap, one for both ranges, chosen with FSTRIM |
| GAIN (per range) | 16 bit unsigned | slope in 2^-14 C per LSB, at most 4 C/LSB |
| OFFSET (per range) | 16 bit signed | temperature at mid-scale (code 512 fine, 128 fast) in 2^-8 C |

TEMP = (CODE - 2^(N-1)) GAIN / 2^14 + OFFSET / 2^8, rounded half up to 1/256 C in a 24-bit accumulator
and saturated at -128 and +127.996 C. OVF reads as +127.996 C and UDF as -128 C. `make trim` writes the
words, and `python3 -m limos.trim --readout` applies them as the logic does.

## Operation

While idle, RST holds the ramp capacitor on the pedestal. START latches RANGE; RST falls on the next
clock, and the counter runs until the synchronised comparator output is high. CODE is then the number of
clocks, DONE rises and RST rises again. A new START is taken after 32 reset clocks (1.6 us). A
conversion that ends with OVF lasts exactly 1024 (fine) or 256 (fast) clocks.

When START brings a range other than the last one, the range's steering switches move and dip the
pedestal by about 2 mV; RST then stays high 32 clocks more (1.6 us) before the release, so that the ramp
starts from a settled pedestal. A START that keeps the range is released after one clock. The first
conversion after a range change gives the steady code: on transistors at the typical corner and 120 C,
fast CODE 208, then fine 819 and 819, BOT before the two fine releases 3.8 uV apart (benches/range_change.sp,
`signoff sim signoff/limos.toml range_change --corner typ --at temp=120` at commit b9ca795).

RST_N is to be released once VDDA is valid and the reference has settled, at least 20 us after VDDA
reaches 3.0 V (the reference settles within 16 us at every corner: ref_startup row, CI run of b73bddb);
a conversion started earlier runs on an unsettled ramp current and pedestal and is not flagged. START
and RANGE are synchronous to CLK. A START pulse during the power-on count is ignored (no DONE), and a
START held high is taken when the count ends, so the host gives its first START 32 clocks after RST_N
or holds it.

After RST_N the logic counts 32 reset clocks before it takes a START, and through that power-on count
range_q follows the RANGE pin, so the switches and the pedestal settle with the reset. A first START
with the RANGE held since RST_N rose is released after one clock; one whose RANGE differs, or follows a
RANGE move after the first power-on clock, holds the 32 clocks more. After the power-on count range_q
changes at START only.

## Electrical characteristics

The table of every row at every corner is docs/characteristics.md, generated by scripts/datasheet.py
from the sign-off run that it names. Figures on transistors come from the whole circuit with the drawn
core and comparator extracted and the other blocks as schematics; the fine-range error comes from the
real-number model, whose parameters are block runs at the same corner; the logic's figures come from
Icarus and from the routed logic.

In the CI run of commit b73bddb (2026-12-25), the run that docs/characteristics.md names, at the five
corners (typ, slow, fast, and the crossings ff_wcs and ss_bcs), the fast range's error after trim is 0.61
to 1.62 C on transistors with the core and comparator extracted, and the fine range's is 0.28 to 1.36 C
on the model, against 3 C and 2 C. The model's fast codes lie within 1 LSB of the transistors' at -20, 0,
45, 85 and 120 C at every corner. The code shifts 0.134 to 0.339 C from 3.0 to 3.6 V, and the analog
part draws 10.45 uA at 3.3 V and 27 C (typical corner). VSENSE stays at least 32 mV above the pedestal
at -20 C in ten mismatch samples at every corner. The specification's sensor-linearity row is not met:
VSENSE alone deviates 3.34 to 3.50 C from its line, while the code's own curvature is 0.12 to 0.63 C.

| Item | Value |
|---|---|
| Conversion, fine range | 1024 clocks (51.2 us) at most; 32 reset clocks (1.6 us) before the next START |
| Conversion, fast range | 256 clocks (12.8 us) at most; 32 reset clocks (1.6 us) before the next START |
| Clock | 20 MHz |
| Supplies | VDDA 3.0 to 3.6 V, VDDD 1.08 to 1.32 V |
| Temperature | -20 to 120 C |
| Ramp capacitor | 14.9 to 35.3 pF by FSTRIM, 9% step |
| Pedestal | about 0.125 V, plus 0 to 3 steps of about 30 mV by PTAP |
| Core area (drawn) | 26,757 um2 |
| Comparator area (drawn) | 7,404 um2 |
| Logic area (routed, 40% utilisation) | 42,424 um2 core, 1,756 cells without fillers (`make flow` on commit 1a8fc6d) |

## Curves

Each curve is drawn by scripts/datasheet.py from the same run.

![VSENSE and fast code against temperature](sensor_code.png)

![Error after trim](error_after_trim.png)

![Fine ramp INL](ramp_inl.png)

![One fast conversion](conversion.png)

![Drawn core](limos_core_layout.png)

The drawn core (sensor stack, ramp mirror, pedestal and the 26 MIM units) is 422 x 63 um, 26,757 um2.

![Drawn comparator](limos_cmp_layout.png)

The drawn comparator (followers, NMOS pair, PMOS mirror, stages 2 and 3 and the bias-off detector) is
75 x 99 um, 7,404 um2. Its delay at the fast range's slope is 139 to 171 ns at typ, slow and fast, on its
extraction (signoff run of signoff/limos_cmp.toml in the CI run of b73bddb).
