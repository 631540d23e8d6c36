import re
import subprocess
from pathlib import Path

import pytest

from limos.trim import (
    ACCUMULATOR_MAX,
    ACCUMULATOR_MIN,
    RANGES,
    TEMP_MAX,
    TEMP_MIN,
    Words,
    accumulate,
    check_words,
    derive_words,
    read_codes,
    readout,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SOURCES = [ROOT / "rtl" / "tb" / "limos_readout_vectors_tb.sv", ROOT / "rtl" / "limos_readout.sv"]
TEMP_LINE = re.compile(r"^temp (\d+) (-?\d+)$")
FAST = {"fine": 0, "fast": 1}


@pytest.fixture(scope="module")
def harness(tmp_path_factory):
    folder = tmp_path_factory.mktemp("readout")
    vvp = folder / "limos_readout_vectors_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "limos_readout_vectors_tb", "-o", str(vvp), *map(str, SOURCES)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return vvp, folder


def run_vectors(harness, vectors):
    """TEMP of each vector (code, range_name, ovf, udf, fine Words, fast Words), from the RTL."""
    vvp, folder = harness
    path = folder / "vectors.txt"
    lines = ["# code range ovf udf gain_fine offset_fine gain_fast offset_fast"]
    for code, range_name, ovf, udf, fine, fast in vectors:
        lines.append(f"{code} {FAST[range_name]} {int(ovf)} {int(udf)}"
                     f" {fine.gain} {fine.offset} {fast.gain} {fast.offset}")
    path.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["vvp", "-n", str(vvp), f"+vectors={path}"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    temps = {}
    for line in done.stdout.splitlines():
        match = TEMP_LINE.match(line.strip())
        if match:
            temps[int(match[1]) - 2] = int(match[2])  # file line to vector index, after the header
    assert f"vectors = {len(vectors)}" in done.stdout
    assert sorted(temps) == list(range(len(vectors)))
    return [temps[index] for index in range(len(vectors))]


# WORD SETS
# Each set is the words of both ranges; the other range's words always differ, so a swap shows.

def corner_words():
    codes = read_codes(CASES / "corner_codes.txt")
    return {name: derive_words(name, 25, codes.code(name, 25), 100, codes.code(name, 100)) for name in RANGES}


WORD_SETS = {
    "typical": {"fine": derive_words("fine", 25, 221, 100, 575), "fast": derive_words("fast", 25, 58, 100, 146)},
    "fast_corner": corner_words(),
    "offset_far_negative": {"fine": Words(4000, -32768), "fast": Words(16000, -30000)},
    "offset_far_positive": {"fine": Words(4000, 32767), "fast": Words(16000, 30000)},
    # top codes read far beyond 128 C and bottom codes below -128 C: TEMP saturates at both ends
    "beyond_128_c": {"fine": Words(4915, 25600), "fast": Words(19661, -25600)},
    # the largest GAIN each range's accumulator allows, and the smallest
    "accumulator_edge": {"fine": Words(16384, 0), "fast": Words(65535, 0)},
    "gain_one": {"fine": Words(1, -1), "fast": Words(1, 1)},
}


def test_word_sets_are_valid_trim_words():
    for words in WORD_SETS.values():
        for range_name, pair in words.items():
            check_words(range_name, pair)


def test_word_sets_reach_the_accumulator_edge_and_saturate():
    edge = WORD_SETS["accumulator_edge"]
    assert accumulate("fast", edge["fast"], 0) == -128 * 65535 >= ACCUMULATOR_MIN
    assert accumulate("fine", edge["fine"], 0) == ACCUMULATOR_MIN
    assert accumulate("fast", edge["fast"], 255) <= ACCUMULATOR_MAX
    beyond = WORD_SETS["beyond_128_c"]
    assert readout(beyond, "fine", 1023) == TEMP_MAX and readout(beyond, "fast", 0) == TEMP_MIN
    corner = WORD_SETS["fast_corner"]
    assert readout(corner, "fast", 0) == TEMP_MIN and readout(corner, "fine", 0) == TEMP_MIN


@pytest.mark.parametrize("name", sorted(WORD_SETS))
def test_every_code_matches_trim(harness, name):
    words = WORD_SETS[name]
    vectors = []
    for range_name, bits in RANGES.items():
        vectors += [(code, range_name, False, False, words["fine"], words["fast"]) for code in range(2**bits)]
    temps = run_vectors(harness, vectors)
    misses = [(code, range_name, temp, readout(words, range_name, code))
              for (code, range_name, _, _, _, _), temp in zip(vectors, temps)
              if temp != readout(words, range_name, code)]
    assert not misses, f"{len(misses)} codes differ from limos.trim, first (code, range, rtl, trim): {misses[:5]}"


def test_overflow_and_underflow_force_the_ends(harness):
    words = WORD_SETS["typical"]
    vectors = []
    for range_name, bits in RANGES.items():
        for code in (0, 1, 2 ** (bits - 1), 2**bits - 2, 2**bits - 1):
            vectors.append((code, range_name, True, False, words["fine"], words["fast"]))
            vectors.append((code, range_name, False, True, words["fine"], words["fast"]))
    temps = run_vectors(harness, vectors)
    for (code, range_name, ovf, udf, _, _), temp in zip(vectors, temps):
        assert temp == readout(words, range_name, code, ovf, udf), (code, range_name, ovf, udf)
        assert temp == (TEMP_MAX if ovf else TEMP_MIN)


# KNOWN ANSWERS, on paper from TEMP = floor(((CODE - 2^(N-1))*GAIN + OFFSET*64 + 32) / 64), saturated
KNOWN = [
    # code, range, ovf, udf, gain, offset, temp
    (200, "fast", 0, 0, 16000, -300, 17700),    # 72*16000 - 19200 = 1132800; +32, /64 = 17700.5
    (513, "fine", 0, 0, 32, 0, 1),              # +0.5 LSB rounds up
    (511, "fine", 0, 0, 32, 0, 0),              # -0.5 LSB rounds up, toward +infinity
    (511, "fine", 0, 0, 33, 0, -1),             # -33/64 = -0.516
    (512, "fine", 0, 0, 9999, -1234, -1234),    # mid-scale reads OFFSET
    (0, "fast", 0, 0, 16384, 0, -32768),        # -128 C exactly, not clipped
    (255, "fast", 0, 0, 16384, 0, 32512),       # 127*256 + 0.5 LSB down
    (1023, "fine", 0, 0, 16384, 0, 32767),      # 511 C clipped
    (255, "fast", 0, 0, 65535, 32767, 32767),   # beyond the 24-bit accumulator: the RTL still clips
    (0, "fine", 0, 0, 65535, -32768, -32768),
    (700, "fine", 1, 0, 16384, 0, 32767),       # OVF forces the top
    (0, "fine", 0, 1, 0, 32767, -32768),        # UDF forces the bottom, whatever the words
    (17, "fast", 1, 1, 16384, 0, 32767),        # both flags: OVF wins
]


def test_known_answers(harness):
    vectors = []
    for code, range_name, ovf, udf, gain, offset, _ in KNOWN:
        chosen, other = Words(gain, offset), Words(12345, -777)
        fine, fast = (chosen, other) if range_name == "fine" else (other, chosen)
        vectors.append((code, range_name, ovf, udf, fine, fast))
    temps = run_vectors(harness, vectors)
    assert temps == [answer[-1] for answer in KNOWN]


def test_known_answers_agree_with_trim_where_trim_takes_them():
    for code, range_name, ovf, udf, gain, offset, temp in KNOWN:
        words = Words(gain, offset)
        accumulator = accumulate(range_name, words, code)
        if (ovf and udf) or gain == 0 or not ACCUMULATOR_MIN <= accumulator <= ACCUMULATOR_MAX:
            continue
        assert readout({range_name: words}, range_name, code, bool(ovf), bool(udf)) == temp


def test_garbled_vector_is_refused(harness):
    vvp, folder = harness
    path = folder / "garbled.txt"
    path.write_text("200 1 0 0 16000 -300 16000\n")
    done = subprocess.run(["vvp", "-n", str(vvp), f"+vectors={path}"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "garbled.txt:1: expected" in done.stdout + done.stderr
