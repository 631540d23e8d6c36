"""Two-point trim and readout arithmetic of LIMOS.

For a CODE of an N-bit range (fine N = 10, fast N = 8) the readout computes

    acc  = (CODE - 2^(N-1))*GAIN + OFFSET*2^6    signed 24 bit, in 2^-14 C
    TEMP = (acc + 2^5) >> 6                      signed 16 bit, in 2^-8 C, saturated

with GAIN unsigned 16 bit and OFFSET signed 16 bit, one pair a range. This is
T = (CODE - 2^(N-1))*GAIN/2^14 + OFFSET/2^8 rounded to 1/256 C.

Rounding. Every rounding in trim and readout is floor(x + 1/2) on the exact
value, so a half rounds toward +infinity (2.5 -> 3, -2.5 -> -2). The readout's
add-and-arithmetic-shift is this rule. Temperatures are read as exact decimals.

Overflow. Nothing wraps. Words are refused when any code 0..2^N-1 of their
range would take acc outside signed 24 bit. TEMP saturates at -32768 and
+32767 (-128 and +127.996 C), which in practice only the UDF and OVF ends of a
range reach. Trim temperatures must lie inside the TEMP span.

Trim from two conversions (T1, CODE1) and (T2, CODE2) of one range:

    GAIN   = round(2^14*(T2 - T1)/(CODE2 - CODE1))
    OFFSET = round(2^8*((T1 + T2)/2 - ((CODE1 + CODE2)/2 - 2^(N-1))*GAIN/2^14))

so that the line with the rounded GAIN passes through the points' midpoint.

Files. A codes file holds one conversion a line, `range temp_c code` (for
example `fast 25 97`). A words file holds `range gain value` and `range offset
value` lines (for example `fast gain 13964`), both words of each trimmed range,
and at most one `fstrim value` and one `ptap value` line, the full-scale setting and pedestal tap
of both ranges.
Both take '#' comments and blank lines.
"""

import argparse
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass
from fractions import Fraction

RANGES = {"fine": 10, "fast": 8}

GAIN_FRACTION_BITS = 14
OFFSET_FRACTION_BITS = 8
TEMP_FRACTION_BITS = 8
SHIFT = GAIN_FRACTION_BITS - TEMP_FRACTION_BITS

GAIN_MAX = 2**16 - 1
OFFSET_MIN, OFFSET_MAX = -(2**15), 2**15 - 1
ACCUMULATOR_MIN, ACCUMULATOR_MAX = -(2**23), 2**23 - 1
TEMP_MIN, TEMP_MAX = -(2**15), 2**15 - 1

DECIMAL = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
INTEGER = re.compile(r"[+-]?\d+")


class TrimError(Exception):
    pass


@dataclass(frozen=True)
class Words:
    gain: int
    offset: int


def round_half_up(value):
    return math.floor(Fraction(value) + Fraction(1, 2))


def parse_temperature(text):
    text = str(text).strip()
    if not DECIMAL.fullmatch(text):
        raise TrimError(f"temperature '{text}' is not a decimal number")
    return Fraction(text)


def to_temperature(value):
    # A float is taken by its shortest decimal, to match the text of a codes file
    if isinstance(value, Fraction):
        return value
    if isinstance(value, float):
        if not math.isfinite(value):
            raise TrimError(f"temperature {value} is not finite")
        return Fraction(repr(value))
    if isinstance(value, int):
        return Fraction(value)
    return parse_temperature(value)


def show(temperature):
    return f"{float(temperature):.10g}"


def bits(range_name):
    if range_name not in RANGES:
        known = ", ".join(RANGES)
        raise TrimError(f"unknown range '{range_name}' (known: {known})")
    return RANGES[range_name]


def mid_scale(range_name):
    return 2 ** (bits(range_name) - 1)


def check_code(range_name, code):
    top = 2 ** bits(range_name) - 1
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= top:
        raise TrimError(f"code {code!r} is outside the {range_name} range 0..{top}")


# READOUT


def accumulate(range_name, words, code):
    check_code(range_name, code)
    offset = words.offset << (GAIN_FRACTION_BITS - OFFSET_FRACTION_BITS)
    return (code - mid_scale(range_name)) * words.gain + offset


def round_accumulator(accumulator):
    return (accumulator + (1 << (SHIFT - 1))) >> SHIFT


def apply_words(range_name, words, code):
    accumulator = accumulate(range_name, words, code)
    if not ACCUMULATOR_MIN <= accumulator <= ACCUMULATOR_MAX:
        raise TrimError(
            f"{range_name} code {code} overflows the 24-bit accumulator with GAIN {words.gain}, OFFSET {words.offset}"
        )
    return min(max(round_accumulator(accumulator), TEMP_MIN), TEMP_MAX)


def readout(table, range_name, code, ovf=False, udf=False):
    """TEMP of a conversion. An overflow or underflow reads as the end of TEMP whatever its code."""
    bits(range_name)
    if range_name not in table:
        raise TrimError(f"no {range_name} words: trim the {range_name} range first")
    if ovf and udf:
        raise TrimError("a conversion cannot both overflow and underflow")
    temp = apply_words(range_name, table[range_name], code)
    return TEMP_MAX if ovf else TEMP_MIN if udf else temp


def check_words(range_name, words):
    bits(range_name)
    for name, value in (("GAIN", words.gain), ("OFFSET", words.offset)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise TrimError(f"{range_name} {name} {value!r} is not an integer")
    if not 1 <= words.gain <= GAIN_MAX:
        raise TrimError(f"{range_name} GAIN {words.gain} is outside 1..{GAIN_MAX}")
    if not OFFSET_MIN <= words.offset <= OFFSET_MAX:
        raise TrimError(f"{range_name} OFFSET {words.offset} is outside {OFFSET_MIN}..{OFFSET_MAX}")

    # End codes bound every other code, since GAIN > 0
    for code in (0, 2 ** bits(range_name) - 1):
        apply_words(range_name, words, code)


# TRIM


def check_points(range_name, t1, code1, t2, code2):
    """Two conversions of one range that a trim can use: inside the range, apart, and rising."""
    t1, t2 = to_temperature(t1), to_temperature(t2)
    top = 2 ** bits(range_name) - 1
    for temperature, code in ((t1, code1), (t2, code2)):
        check_code(range_name, code)
        if code in (0, top):
            flag = "UDF" if code == 0 else "OVF"
            raise TrimError(
                f"{range_name} code {code} at {show(temperature)} C is the {flag} code;"
                " a trim point must lie inside the range"
            )
    if code1 == code2:
        raise TrimError(f"equal codes ({code1}) at {show(t1)} C and {show(t2)} C: no slope to trim")
    if t1 == t2:
        raise TrimError(f"both trim points are at {show(t1)} C: no slope to trim")
    for temperature in (t1, t2):
        if not TEMP_MIN <= temperature * 2**TEMP_FRACTION_BITS <= TEMP_MAX:
            raise TrimError(f"trim temperature {show(temperature)} C is outside the TEMP span -128..+127.996 C")
    if (t2 - t1) / (code2 - code1) < 0:
        raise TrimError(
            f"codes fall as temperature rises ({code1} at {show(t1)} C, {code2} at {show(t2)} C);"
            f" the {range_name} codes must rise"
        )
    return t1, t2


def derive_words(range_name, t1, code1, t2, code2):
    t1, t2 = check_points(range_name, t1, code1, t2, code2)
    slope = (t2 - t1) / (code2 - code1)
    gain = round_half_up(slope * 2**GAIN_FRACTION_BITS)
    if gain > GAIN_MAX:
        raise TrimError(f"GAIN {gain} ({float(slope):.3f} C/LSB) is too large: at most {GAIN_MAX} (4 C/LSB)")
    if gain == 0:
        raise TrimError(f"GAIN rounds to 0 ({float(slope):.2e} C/LSB)")

    centre = Fraction(code1 + code2, 2) - mid_scale(range_name)
    offset = round_half_up(2**OFFSET_FRACTION_BITS * ((t1 + t2) / 2 - centre * gain / 2**GAIN_FRACTION_BITS))
    if not OFFSET_MIN <= offset <= OFFSET_MAX:
        raise TrimError(f"OFFSET {offset} ({offset / 256:.1f} C at mid-scale) does not fit signed 16 bits")

    words = Words(gain, offset)
    check_words(range_name, words)
    return words


# FULL-SCALE TRIM
#
# FSTRIM adds its own value in capacitor units to the FIXED_UNITS that always load the ramp, so a
# setting scales the ramp part of every code by (FIXED_UNITS + FSTRIM)/FIXED_UNITS. The comparator's
# delay and the synchroniser add LATENCY_CODES counts that do not scale. The setting is chosen from two
# fast conversions at the smallest capacitor (setting 0), which cannot clip where a larger one can.
#
# PTAP raises the pedestal by equal steps, so each step takes the same number of codes off the ramp
# part at setting 0 (measured at both trim points with the top tap, since it follows the segments' TC)
# and that number scaled at a larger capacitor. A higher pedestal lets a larger capacitor keep the hot
# end inside the window where the sensor's offset is large.

FSTRIM_SETTINGS = range(16)
PTAP_SETTINGS = range(4)
FIXED_UNITS = 11
LATENCY_CODES = 3
WINDOW_CODES = (8, 247)
ENDS_C = (-20, 120)
SPAN_TARGET = Fraction(55, 100)


@dataclass(frozen=True)
class FullScale:
    setting: int
    cold: Fraction  # fast code extrapolated to the cold end of the range
    hot: Fraction
    ptap: int = 0

    @property
    def span(self):
        return (self.hot - self.cold) / 2 ** RANGES["fast"]

    @property
    def inside(self):
        return WINDOW_CODES[0] <= self.cold and self.hot <= WINDOW_CODES[1]


def predict(t1, code1, t2, code2, setting, ptap=0, steps=(0, 0)):
    """The fast codes at the ends of the range at a setting and tap, from two conversions at setting 0
    and tap 0; steps are the codes that one tap step takes off at setting 0 at t1 and at t2. The step
    follows the segments' TC, so it is extrapolated with the temperature like the codes."""
    t1, t2 = to_temperature(t1), to_temperature(t2)
    scale = Fraction(FIXED_UNITS + setting, FIXED_UNITS)

    def line(first, second, temperature):
        return first + Fraction(second - first) * (temperature - t1) / (t2 - t1)

    def at(temperature):
        ramp = line(code1, code2, temperature) - LATENCY_CODES
        return LATENCY_CODES + (ramp - ptap * line(*steps, temperature)) * scale

    return FullScale(setting, at(ENDS_C[0]), at(ENDS_C[1]), ptap)


def tap_step(code_tap0, code_top):
    """Codes that one tap step takes off at setting 0, from fast conversions at one temperature at tap 0
    and at the top tap; None where the top tap's conversion reads UDF, since the taps then lift the
    pedestal above the sensor and are not available."""
    top = PTAP_SETTINGS.stop - 1
    check_code("fast", code_tap0)
    check_code("fast", code_top)
    overflow = 2 ** RANGES["fast"] - 1
    if code_tap0 in (0, overflow) or code_top == overflow:
        code = code_top if code_top == overflow else code_tap0
        raise TrimError(f"fast code {code} is the {'UDF' if code == 0 else 'OVF'} code; a tap point must lie inside the range")
    if code_top == 0:
        return None
    if code_top >= code_tap0:
        raise TrimError(f"the code at tap {top} ({code_top}) is not below the code at tap 0 ({code_tap0}):"
                        " the pedestal taps do not act")
    return Fraction(code_tap0 - code_top, top)


def taps_needed(t1, code1, t2, code2):
    """Whether a tap could bring the span nearer SPAN_TARGET than tap 0 does. A tap shifts both ends nearly
    alike, so the span depends on the setting almost alone; the search takes taps only where the window
    refuses the setting whose span is nearest, and converts with the top tap only then."""
    candidates = [predict(t1, code1, t2, code2, setting) for setting in FSTRIM_SETTINGS]
    nearest = min(abs(candidate.span - SPAN_TARGET) for candidate in candidates)
    return not any(candidate.inside and abs(candidate.span - SPAN_TARGET) == nearest for candidate in candidates)


def choose_fstrim(t1, code1, t2, code2, top_codes=None):
    """The setting (and, given the fast codes at t1 and t2 with setting 0 and the top tap, the tap) whose
    span is nearest SPAN_TARGET with both ends inside WINDOW_CODES; of equally near ones the lowest tap,
    then the smallest setting. A top-tap conversion that reads UDF leaves tap 0 alone."""
    check_points("fast", t1, code1, t2, code2)
    steps = None
    if top_codes is not None:
        steps = (tap_step(code1, top_codes[0]), tap_step(code2, top_codes[1]))
        steps = None if None in steps else steps
    taps = PTAP_SETTINGS if steps is not None else (0,)
    candidates = [predict(t1, code1, t2, code2, setting, ptap, steps or (0, 0))
                  for ptap in taps for setting in FSTRIM_SETTINGS]
    passing = [candidate for candidate in candidates if candidate.inside]
    if not passing:
        first, last = candidates[0], candidates[-1]
        raise TrimError(
            f"no FSTRIM setting{' and pedestal tap' if steps is not None else ''} puts the fast codes at"
            f" {ENDS_C[0]} and {ENDS_C[1]} C inside {WINDOW_CODES[0]}..{WINDOW_CODES[1]}: they extrapolate to"
            f" {float(first.cold):.1f} and {float(first.hot):.1f} at setting {first.setting}, tap {first.ptap},"
            f" {float(last.cold):.1f} and {float(last.hot):.1f} at setting {last.setting}, tap {last.ptap}"
        )
    return min(passing, key=lambda candidate: (abs(candidate.span - SPAN_TARGET), candidate.ptap, candidate.setting))


def search_full_scale(t1, t2, convert):
    """The part's full-scale search: convert(temperatures, ptap) gives fast codes at FSTRIM 0. Both trim
    points at tap 0, and at the top tap only where taps_needed; returns those codes (the top ones None
    where not converted) and the choice."""
    codes = convert((t1, t2), 0)
    tops = convert((t1, t2), PTAP_SETTINGS.stop - 1) if taps_needed(t1, codes[0], t2, codes[1]) else None
    return codes, tops, choose_fstrim(t1, codes[0], t2, codes[1], tops)


def check_fstrim(setting):
    if isinstance(setting, bool) or not isinstance(setting, int) or setting not in FSTRIM_SETTINGS:
        raise TrimError(f"FSTRIM {setting!r} is outside {FSTRIM_SETTINGS.start}..{FSTRIM_SETTINGS.stop - 1}")
    return setting


def check_ptap(tap):
    if isinstance(tap, bool) or not isinstance(tap, int) or tap not in PTAP_SETTINGS:
        raise TrimError(f"PTAP {tap!r} is outside {PTAP_SETTINGS.start}..{PTAP_SETTINGS.stop - 1}")
    return tap


# CODES FILE


@dataclass
class Codes:
    path: str
    table: dict

    def code(self, range_name, temperature):
        bits(range_name)
        temperature = to_temperature(temperature)
        conversions = self.table.get(range_name, {})
        if temperature not in conversions:
            if conversions:
                have = ", ".join(show(value) for value in sorted(conversions))
                detail = f"its {range_name} temperatures are {have}"
            else:
                detail = f"it has no {range_name} conversions"
            raise TrimError(
                f"codes file {self.path} has no {range_name} conversion at {show(temperature)} C ({detail})"
            )
        return conversions[temperature][0]


def read_text(path, kind):
    try:
        with open(path, encoding="utf-8") as stream:
            return stream.read().splitlines()
    except FileNotFoundError:
        raise TrimError(f"{kind} file {path} not found") from None
    except UnicodeDecodeError:
        raise TrimError(f"{kind} file {path} is not a text file") from None
    except OSError as error:
        raise TrimError(f"cannot read {kind} file {path}: {error.strerror}") from None


def records(lines):
    for number, line in enumerate(lines, 1):
        fields = line.split("#", 1)[0].split()
        if fields:
            yield number, fields


def read_codes(path):
    table = {name: {} for name in RANGES}
    for number, fields in records(read_text(path, "codes")):
        where = f"{path}:{number}"
        if len(fields) != 3:
            raise TrimError(f"{where}: expected 3 fields 'range temp_c code', got {len(fields)}")
        range_name, temperature_text, code_text = fields
        if range_name not in RANGES:
            raise TrimError(f"{where}: unknown range '{range_name}' (known: {', '.join(RANGES)})")
        if not DECIMAL.fullmatch(temperature_text):
            raise TrimError(f"{where}: temperature '{temperature_text}' is not a decimal number")
        if not INTEGER.fullmatch(code_text):
            raise TrimError(f"{where}: code '{code_text}' is not an integer")
        temperature, code = Fraction(temperature_text), int(code_text)
        top = 2 ** RANGES[range_name] - 1
        if not 0 <= code <= top:
            raise TrimError(f"{where}: code {code} is outside the {range_name} range 0..{top}")
        if temperature in table[range_name]:
            first = table[range_name][temperature][1]
            raise TrimError(f"{where}: second {range_name} conversion at {show(temperature)} C (first on line {first})")
        table[range_name][temperature] = (code, number)
    return Codes(str(path), table)


# WORDS FILE


def parse_words(path):
    """The FSTRIM setting and the pedestal tap (None where the file has none) and the words of each
    trimmed range."""
    found, settings = {}, {"fstrim": None, "ptap": None}
    checks = {"fstrim": check_fstrim, "ptap": check_ptap}
    for number, fields in records(read_text(path, "words")):
        where = f"{path}:{number}"
        if fields[0] in settings:
            name = fields[0]
            if len(fields) != 2 or not INTEGER.fullmatch(fields[1]):
                raise TrimError(f"{where}: expected '{name} value' with an integer value")
            if settings[name] is not None:
                raise TrimError(f"{where}: second {name}")
            try:
                settings[name] = checks[name](int(fields[1]))
            except TrimError as error:
                raise TrimError(f"{where}: {error}") from None
            continue
        if len(fields) != 3:
            raise TrimError(f"{where}: expected 3 fields 'range gain|offset value', got {len(fields)}")
        range_name, word, value_text = fields
        if range_name not in RANGES:
            raise TrimError(f"{where}: unknown range '{range_name}' (known: {', '.join(RANGES)})")
        if word not in ("gain", "offset"):
            raise TrimError(f"{where}: unknown word '{word}' (known: gain, offset)")
        if not INTEGER.fullmatch(value_text):
            raise TrimError(f"{where}: value '{value_text}' is not an integer")
        if (range_name, word) in found:
            raise TrimError(f"{where}: second {range_name} {word}")
        found[range_name, word] = int(value_text)

    table = {}
    for range_name in RANGES:
        present = [word for word in ("gain", "offset") if (range_name, word) in found]
        if len(present) == 1:
            raise TrimError(f"words file {path} has a {range_name} {present[0]} but no other {range_name} word")
        if present:
            words = Words(found[range_name, "gain"], found[range_name, "offset"])
            try:
                check_words(range_name, words)
            except TrimError as error:
                raise TrimError(f"words file {path}: {error}") from None
            table[range_name] = words
    return settings["fstrim"], settings["ptap"], table


def read_words(path):
    return parse_words(path)[2]


def format_words(table, fstrim=None, ptap=None):
    lines = ["# LIMOS trim words, T = (CODE - 2^(N-1))*GAIN/2^14 + OFFSET/2^8"]
    if fstrim is not None:
        lines.append(f"fstrim {fstrim}")
    if ptap is not None:
        lines.append(f"ptap {ptap}")
    for range_name in RANGES:
        if range_name in table:
            lines.append(f"{range_name} gain {table[range_name].gain}")
            lines.append(f"{range_name} offset {table[range_name].offset}")
    return "\n".join(lines) + "\n"


def write_words(path, range_name, words, fstrim=None, ptap=None):
    """Add or replace one range's words. Both ranges share the capacitor and the pedestal, so words
    trimmed at another FSTRIM setting or pedestal tap are refused rather than mixed."""
    check_words(range_name, words)
    if fstrim is not None:
        check_fstrim(fstrim)
    if ptap is not None:
        check_ptap(ptap)
    path = os.fspath(path)
    kept, kept_tap, table = parse_words(path) if os.path.lexists(path) else (None, None, {})
    others = [name for name in table if name != range_name]
    for label, new, old in (("FSTRIM", fstrim, kept), ("PTAP", ptap, kept_tap)):
        if new is not None and old is not None and old != new and others:
            raise TrimError(
                f"words file {path} holds {', '.join(others)} words trimmed at {label} {old}, and this"
                f" {range_name} trim is at {label} {new}: trim both ranges at one setting, into a new file"
            )
    table[range_name] = words
    fstrim = kept if fstrim is None else fstrim
    ptap = kept_tap if ptap is None else ptap

    # Temporary file and rename, so that a failed write leaves the old file whole
    folder = os.path.dirname(path) or "."
    try:
        descriptor, temporary = tempfile.mkstemp(dir=folder, prefix=f".{os.path.basename(path)}.", suffix=".tmp")
    except OSError as error:
        raise TrimError(f"cannot write words file {path}: {error.strerror}") from None
    try:
        with os.fdopen(descriptor, "w", encoding="utf-8") as stream:
            stream.write(format_words(table, fstrim, ptap))
            stream.flush()
            os.fsync(stream.fileno())
        mask = os.umask(0)
        os.umask(mask)
        os.chmod(temporary, 0o666 & ~mask)
        os.replace(temporary, path)
    except BaseException as error:
        if os.path.exists(temporary):
            os.unlink(temporary)
        if isinstance(error, OSError):
            raise TrimError(f"cannot write words file {path}: {error.strerror}") from None
        raise
    return table


def trim(codes_path, range_name, t1, t2, words_path, fstrim=None, ptap=None):
    codes = read_codes(codes_path)
    code1 = codes.code(range_name, t1)
    code2 = codes.code(range_name, t2)
    words = derive_words(range_name, t1, code1, t2, code2)
    write_words(words_path, range_name, words, fstrim, ptap)
    return words


# COMMAND LINE


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m limos.trim", description="LIMOS two-point trim and readout.")
    parser.add_argument("--readout", action="store_true", help="read a code out with the words file")
    parser.add_argument("--choose", action="store_true",
                        help="choose FSTRIM from the fast codes at --t1 and --t2, converted at FSTRIM 0 and PTAP 0,"
                             " and with --top-tap-codes the pedestal tap too")
    parser.add_argument("--codes", help="codes file, 'range temp_c code' lines")
    parser.add_argument("--range", dest="range_name", choices=RANGES)
    parser.add_argument("--t1", help="first trim temperature, C")
    parser.add_argument("--t2", help="second trim temperature, C")
    parser.add_argument("--words", help="words file, written by trim and read by --readout")
    parser.add_argument("--fstrim", type=int, help="FSTRIM setting at which the codes were converted, kept with the words")
    parser.add_argument("--ptap", type=int, help="pedestal tap at which the codes were converted, kept with the words")
    parser.add_argument("--top-tap-codes", type=int, nargs=2, metavar=("CODE1", "CODE2"),
                        help="for --choose: the fast codes at --t1 and --t2 with FSTRIM 0 and the top pedestal tap")
    parser.add_argument("--code", type=int, help="raw code for --readout")
    arguments = parser.parse_args(argv)

    if arguments.readout and arguments.choose:
        parser.error("--readout and --choose are separate steps")
    if arguments.choose:
        missing = [f"--{name}" for name in ("codes", "t1", "t2") if getattr(arguments, name) is None]
        if missing:
            parser.error(f"--choose needs {', '.join(missing)}")
        if arguments.words or arguments.code is not None or arguments.fstrim is not None or arguments.ptap is not None:
            parser.error("--choose takes no --words, --code, --fstrim or --ptap")
    elif arguments.readout:
        if arguments.code is None or arguments.words is None or arguments.range_name is None:
            parser.error("--readout needs --range, --words and --code")
        if (arguments.codes or arguments.t1 or arguments.t2 or arguments.fstrim is not None or arguments.ptap is not None
                or arguments.top_tap_codes is not None):
            parser.error("--readout takes no --codes, --t1, --t2, --fstrim, --ptap or --top-tap-codes")
    else:
        missing = [f"--{name}" for name in ("codes", "range", "t1", "t2", "words")
                   if getattr(arguments, "range_name" if name == "range" else name) is None]
        if missing:
            parser.error(f"trim needs {', '.join(missing)}")
        if arguments.code is not None:
            parser.error("--code is only for --readout")
        if arguments.top_tap_codes is not None:
            parser.error("--top-tap-codes is only for --choose")

    try:
        if arguments.choose:
            codes = read_codes(arguments.codes)
            code1, code2 = codes.code("fast", arguments.t1), codes.code("fast", arguments.t2)
            chosen = choose_fstrim(arguments.t1, code1, arguments.t2, code2, arguments.top_tap_codes)
            print(f"FSTRIM = {chosen.setting}")
            if arguments.top_tap_codes is not None:
                print(f"PTAP = {chosen.ptap}")
            elif taps_needed(arguments.t1, code1, arguments.t2, code2):
                print("a pedestal tap could bring the span nearer 55%: give --top-tap-codes")
            print(f"codes at {ENDS_C[0]} and {ENDS_C[1]} C, extrapolated: {float(chosen.cold):.1f} and"
                  f" {float(chosen.hot):.1f} (span {float(chosen.span):.3f} of the codes)")
        elif arguments.readout:
            table = read_words(arguments.words)
            temp = readout(table, arguments.range_name, arguments.code)
            rounded = round_accumulator(accumulate(arguments.range_name, table[arguments.range_name], arguments.code))
            print(f"TEMP = {temp}")
            print(f"T = {temp / 256:.4f} C" + (" (saturated)" if rounded != temp else ""))
        else:
            words = trim(arguments.codes, arguments.range_name, arguments.t1, arguments.t2, arguments.words,
                         arguments.fstrim, arguments.ptap)
            if arguments.fstrim is not None:
                print(f"FSTRIM = {arguments.fstrim}")
            if arguments.ptap is not None:
                print(f"PTAP = {arguments.ptap}")
            print(f"GAIN = {words.gain}")
            print(f"OFFSET = {words.offset}")
            print(f"SLOPE = {words.gain / 2**GAIN_FRACTION_BITS:.6f} C/LSB")
    except TrimError as error:
        print(f"{parser.prog}: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
