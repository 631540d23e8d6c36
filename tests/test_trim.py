import os
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

from limos.trim import (
    RANGES,
    SPAN_TARGET,
    WINDOW_CODES,
    TrimError,
    Words,
    apply_words,
    check_words,
    choose_fstrim,
    search_full_scale,
    tap_step,
    taps_needed,
    derive_words,
    main,
    parse_words,
    predict,
    read_codes,
    read_words,
    readout,
    round_accumulator,
    round_half_up,
    trim,
    write_words,
)

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
HALF_LSB = Fraction(1, 512)


def error_of(call, *arguments):
    with pytest.raises(TrimError) as caught:
        call(*arguments)
    return str(caught.value)


# ARITHMETIC


def test_rounding_rule_is_one_rule():
    assert [round_half_up(Fraction(value, 2)) for value in (5, -5, 3, -3)] == [3, -2, 2, -1]
    assert all(round_accumulator(value) == round_half_up(Fraction(value, 64)) for value in range(-300, 300))


def test_known_line():
    codes = read_codes(CASES / "line_fast.txt")
    records = codes.table["fast"]
    t1, t2 = "-48.2890625", "67.61474609375"
    words = derive_words("fast", t1, codes.code("fast", t1), t2, codes.code("fast", t2))
    assert words == Words(13963, 1601)

    def worst(trial):
        return max(
            abs(Fraction(apply_words("fast", trial, code), 256) - temperature)
            for temperature, (code, _) in records.items()
        )

    assert worst(words) <= HALF_LSB
    assert worst(Words(2 * words.gain, words.offset)) > 1
    assert worst(Words(words.gain, -words.offset)) > 1


@pytest.mark.parametrize(
    "range_name, t1, code1, t2, code2",
    [
        ("fast", 25, 97, 100, 185),
        ("fine", 25, 370, 100, 722),
        ("fast", 25, 150, 100, 238),
        ("fine", -20, 101, 120, 777),
    ],
)
def test_points_in_either_order(range_name, t1, code1, t2, code2):
    assert derive_words(range_name, t1, code1, t2, code2) == derive_words(range_name, t2, code2, t1, code1)


def test_files_in_either_order(tmp_path):
    forward, backward = tmp_path / "forward.txt", tmp_path / "backward.txt"
    trim(CASES / "both_ranges.txt", "fast", 25, 100, forward)
    trim(CASES / "both_ranges.txt", "fast", "100", "25.0", backward)
    assert forward.read_text() == backward.read_text()


# DR10: MID-SCALE REFERENCE


@pytest.mark.parametrize("range_name", ["fast", "fine"])
def test_corner_codes_fit_at_mid_scale(range_name):
    codes = read_codes(CASES / "corner_codes.txt")
    code25, code100 = codes.code(range_name, 25), codes.code(range_name, 100)
    words = derive_words(range_name, 25, code25, 100, code100)

    middle = 2 ** (RANGES[range_name] - 1)
    offset_at_code_zero = round_half_up(words.offset - Fraction(middle * words.gain, 64))
    assert offset_at_code_zero < -(2**15)
    assert -(2**15) <= words.offset < 2**15

    assert abs(apply_words(range_name, words, code25) / 256 - 25) <= 1 / 128
    assert abs(apply_words(range_name, words, code100) / 256 - 100) <= 1 / 128
    assert apply_words(range_name, words, 0) == -(2**15)


def test_accumulator_overflow_refused():
    check_words("fast", Words(65535, -2))
    assert "24-bit accumulator" in error_of(check_words, "fast", Words(65535, -3))
    assert "fine code 0 overflows the 24-bit accumulator" in error_of(derive_words, "fine", 25, 500, 100, 520)


@pytest.mark.parametrize(
    "points, message",
    [
        ((25, 97, 100, 97), "equal codes (97)"),
        ((25, 185, 100, 97), "codes fall as temperature rises"),
        ((25, 100, 100, 101), "GAIN 1228800 (75.000 C/LSB) is too large"),
        ((25, 0, 100, 185), "is the UDF code"),
        ((25, 97, 25, 185), "both trim points are at 25 C"),
        ((25, 97, 150, 185), "outside the TEMP span"),
    ],
)
def test_bad_trim_points(points, message):
    assert message in error_of(derive_words, "fast", *points)


# FILES


@pytest.mark.parametrize(
    "name, message",
    [
        ("garbled_fields.txt", ":2: expected 3 fields 'range temp_c code', got 2"),
        ("garbled_temperature.txt", ":2: temperature '25C' is not a decimal number"),
        ("garbled_code.txt", ":3: code 256 is outside the fast range 0..255"),
        ("garbled_range.txt", ":1: unknown range 'slow'"),
        ("duplicate.txt", ":3: second fast conversion at 25 C (first on line 1)"),
    ],
)
def test_garbled_codes_file(name, message):
    assert str(CASES / name) + message in error_of(read_codes, CASES / name)


def test_missing_codes_file(tmp_path):
    missing = tmp_path / "none.txt"
    assert error_of(trim, missing, "fast", 25, 100, tmp_path / "words.txt") == f"codes file {missing} not found"
    assert not (tmp_path / "words.txt").exists()


def test_missing_trim_temperature(tmp_path):
    message = error_of(trim, CASES / "both_ranges.txt", "fast", 25, 45, tmp_path / "words.txt")
    expected = f"codes file {CASES / 'both_ranges.txt'} has no fast conversion at 45 C"
    assert message == expected + " (its fast temperatures are 25, 100)"


# DR9: ONE WORD PAIR A RANGE


def test_words_per_range(tmp_path):
    path = tmp_path / "words.txt"
    fine = trim(CASES / "both_ranges.txt", "fine", 25, 100, path)
    fast = trim(CASES / "both_ranges.txt", "fast", 25, 100, path)
    table = read_words(path)
    assert table == {"fine": fine, "fast": fast}
    assert trim(CASES / "both_ranges.txt", "fine", 25, 100, path) == fine
    assert read_words(path)["fast"] == fast

    assert abs(readout(table, "fast", 97) / 256 - 25) <= 1 / 128
    assert abs(readout(table, "fine", 370) / 256 - 25) <= 1 / 128
    assert abs(readout(table, "fine", 4 * 97) / 256 - 25) > 2
    assert abs(apply_words("fast", fine, 97) / 256 - 25) > 2


def test_words_file_kept_on_error(tmp_path):
    path = tmp_path / "words.txt"
    path.write_text("fine gain 3491\nfine offset 14145\n")
    before = path.read_bytes()

    assert "24-bit accumulator" in error_of(write_words, path, "fast", Words(65535, -3))
    assert path.read_bytes() == before

    path.write_text("fine gain 3491\nfine offset\n")
    garbled = path.read_bytes()
    assert ":2: expected 3 fields" in error_of(trim, CASES / "both_ranges.txt", "fast", 25, 100, path)
    assert path.read_bytes() == garbled
    assert sorted(os.listdir(tmp_path)) == ["words.txt"]


# COMMAND LINE


def test_command_line(tmp_path, capsys):
    words = tmp_path / "words.txt"
    arguments = ["--codes", str(CASES / "both_ranges.txt"), "--range", "fast", "--t1", "25", "--t2", "100"]
    assert main(arguments + ["--words", str(words)]) == 0
    assert capsys.readouterr().out == "GAIN = 13964\nOFFSET = 13164\nSLOPE = 0.852295 C/LSB\n"

    assert main(["--readout", "--words", str(words), "--range", "fast", "--code", "97"]) == 0
    assert capsys.readouterr().out == "TEMP = 6400\nT = 25.0000 C\n"

    run = subprocess.run(
        [sys.executable, "-m", "limos.trim", "--readout", "--words", str(words), "--range", "fine", "--code", "97"],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )
    assert (run.returncode, run.stdout) == (2, "")
    assert run.stderr == "python3 -m limos.trim: error: no fine words: trim the fine range first\n"


# FULL-SCALE TRIM


def test_chosen_setting_from_known_codes():
    # ramp parts 65 and 114 codes: -20 C extrapolates to 35.6 and 120 C to 127.1; setting 6 scales by 17/11
    chosen = choose_fstrim(25, 68, 100, 117)
    assert chosen.setting == 6
    assert abs(float(chosen.cold) - 58.0) < 0.05 and abs(float(chosen.hot) - 199.4) < 0.05
    assert abs(float(chosen.span) - 0.552) < 0.001
    neighbours = [predict(25, 68, 100, 117, setting).span for setting in (5, 7)]
    assert all(abs(span - SPAN_TARGET) > abs(chosen.span - SPAN_TARGET) for span in neighbours)


def test_chosen_setting_held_by_the_top_of_the_window():
    # fast transistors with slow passives: 55% would need setting 6, whose 120 C code is past 247
    chosen = choose_fstrim(25, 127, 100, 186)
    assert chosen.setting == 2
    assert chosen.hot <= WINDOW_CODES[1] < predict(25, 127, 100, 186, 3).hot


def test_chosen_setting_in_either_order():
    assert choose_fstrim(100, 117, 25, 68) == choose_fstrim(25, 68, 100, 117)
    assert choose_fstrim("100.0", 186, "25", 127) == choose_fstrim(25, 127, 100, 186)


@pytest.mark.parametrize(
    "points, message",
    [
        ((25, 120, 100, 255), "fast code 255 at 100 C is the OVF code"),
        ((25, 0, 100, 50), "fast code 0 at 25 C is the UDF code"),
        ((25, 200, 100, 240), "no FSTRIM setting puts the fast codes at -20 and 120 C inside 8..247"),
        ((25, 10, 100, 20), "no FSTRIM setting puts the fast codes at -20 and 120 C inside 8..247"),
        ((25, 117, 100, 68), "codes fall as temperature rises"),
    ],
)
def test_full_scale_trim_refused(points, message):
    assert message in error_of(choose_fstrim, *points)


def test_fstrim_kept_with_the_words(tmp_path):
    path = tmp_path / "words.txt"
    fast = trim(CASES / "both_ranges.txt", "fast", 25, 100, path, 6)
    fine = trim(CASES / "both_ranges.txt", "fine", 25, 100, path, 6)
    assert parse_words(path) == (6, None, {"fast": fast, "fine": fine})
    assert path.read_text().splitlines()[1] == "fstrim 6"

    before = path.read_bytes()
    message = error_of(trim, CASES / "both_ranges.txt", "fast", 25, 100, path, 7)
    assert "holds fine words trimmed at FSTRIM 6, and this fast trim is at FSTRIM 7" in message
    assert path.read_bytes() == before


@pytest.mark.parametrize(
    "text, message",
    [
        ("fstrim 16\n", ":1: FSTRIM 16 is outside 0..15"),
        ("fstrim six\n", ":1: expected 'fstrim value' with an integer value"),
        ("fstrim 3\nfstrim 3\n", ":2: second fstrim"),
        ("ptap 4\n", ":1: PTAP 4 is outside 0..3"),
        ("ptap -1\n", ":1: PTAP -1 is outside 0..3"),
        ("ptap x\n", ":1: expected 'ptap value' with an integer value"),
        ("ptap 1\nptap 1\n", ":2: second ptap"),
    ],
)
def test_garbled_settings(tmp_path, text, message):
    path = tmp_path / "words.txt"
    path.write_text(text)
    assert str(path) + message in error_of(read_words, path)


# PEDESTAL TAPS


def test_tap_chosen_where_the_capacitor_alone_loses_half_the_codes():
    # ff devices with wcs passives: ramp parts 132 and 191 at tap 0 extrapolate to 96.6 and 206.7, so
    # setting 1 keeps 0.48 of the codes and setting 2 puts 120 C at 247.3, past 247. The top tap takes
    # 23 codes off at 25 C and 21 at 100 C: a step of 7.67 falling to 7.0, 8.07 at -20 C and 6.82 at
    # 120 C. Tap 2 at setting 3 would end at 248.8, tap 3 gives 95.2 and 240.1 with 14/11
    alone = choose_fstrim(25, 135, 100, 194)
    assert (alone.setting, alone.ptap) == (1, 0) and alone.span < Fraction(1, 2)
    assert taps_needed(25, 135, 100, 194)
    chosen = choose_fstrim(25, 135, 100, 194, (112, 173))
    assert (chosen.setting, chosen.ptap) == (3, 3)
    assert abs(float(chosen.cold) - 95.15) < 0.01 and abs(float(chosen.hot) - 240.06) < 0.01
    assert chosen.inside and abs(float(chosen.span) - 0.566) < 0.001
    steps = (Fraction(23, 3), Fraction(7))
    assert abs(float(predict(25, 135, 100, 194, 3, 2, steps).hot) - 248.75) < 0.01
    assert predict(25, 135, 100, 194, 3, 3, steps) == chosen


def test_tap_choice_in_either_order():
    assert choose_fstrim(100, 194, 25, 135, (173, 112)) == choose_fstrim(25, 135, 100, 194, (112, 173))


def test_taps_not_needed_where_tap_zero_is_nearest():
    # the typical corner's codes: setting 6 at tap 0 is nearest 55%, so the search converts no tap
    assert not taps_needed(25, 68, 100, 117)
    assert choose_fstrim(25, 68, 100, 117, (62, 112)) == choose_fstrim(25, 68, 100, 117)


@pytest.mark.parametrize("codes, tops", [({0: (68, 117)}, None), ({0: (135, 194), 3: (112, 173)}, (112, 173))])
def test_search_converts_the_top_tap_only_where_needed(codes, tops):
    asked = []

    def convert(temps, ptap):
        asked.append((tuple(temps), ptap))
        return list(codes[ptap])

    found, found_tops, chosen = search_full_scale(25, 100, convert)
    assert asked == [((25, 100), ptap) for ptap in sorted(codes)]
    assert (found, found_tops) == (list(codes[0]), None if tops is None else list(tops))
    assert chosen == choose_fstrim(25, codes[0][0], 100, codes[0][1], tops)


def test_top_tap_at_udf_leaves_tap_zero():
    assert tap_step(135, 0) is None
    assert choose_fstrim(25, 135, 100, 194, (0, 173)) == choose_fstrim(25, 135, 100, 194)


@pytest.mark.parametrize(
    "codes, message",
    [
        ((135, 135), "the code at tap 3 (135) is not below the code at tap 0 (135)"),
        ((123, 135), "the code at tap 3 (135) is not below the code at tap 0 (123)"),
        ((135, 255), "fast code 255 is the OVF code"),
        ((255, 123), "fast code 255 is the OVF code"),
        ((135, 256), "code 256 is outside the fast range 0..255"),
    ],
)
def test_tap_step_refused(codes, message):
    assert message in error_of(tap_step, *codes)


def test_ptap_kept_with_the_words(tmp_path):
    path = tmp_path / "words.txt"
    fast = trim(CASES / "both_ranges.txt", "fast", 25, 100, path, 4, 3)
    assert parse_words(path) == (4, 3, {"fast": fast})
    assert path.read_text().splitlines()[1:3] == ["fstrim 4", "ptap 3"]
    before = path.read_bytes()
    message = error_of(trim, CASES / "both_ranges.txt", "fine", 25, 100, path, 4, 2)
    assert "holds fast words trimmed at PTAP 3, and this fine trim is at PTAP 2" in message
    assert path.read_bytes() == before




def test_command_line_chooses_fstrim(capsys):
    assert main(["--choose", "--codes", str(CASES / "fstrim_typ.txt"), "--t1", "25", "--t2", "100"]) == 0
    assert capsys.readouterr().out.splitlines()[0] == "FSTRIM = 6"
    assert main(["--choose", "--codes", str(CASES / "garbled_code.txt"), "--t1", "25", "--t2", "100"]) == 2
    assert "code 256 is outside the fast range" in capsys.readouterr().err


# R3-5: TEMP SATURATES, OVF AND UDF FORCE THE ENDS


def test_temp_saturates_beyond_the_q8_8_span():
    table = {"fast": Words(16384, 12544)}  # 1 C/LSB, code 104 at 25 C (typical corner, FSTRIM 6)
    assert readout(table, "fast", 104) == 25 * 256
    assert readout(table, "fast", 230) == 2**15 - 1  # 151 C
    assert readout(table, "fast", 0) == 25 * 256 - 104 * 256  # -79 C, inside the span
    assert readout({"fast": Words(32768, 12544)}, "fast", 0) == -(2**15)  # -183 C


def test_ovf_and_udf_read_as_the_ends():
    table = {"fast": Words(16384, 12544)}
    assert readout(table, "fast", 255, ovf=True) == 2**15 - 1
    assert readout(table, "fast", 0, udf=True) == -(2**15)
    assert readout(table, "fast", 104, udf=True) == -(2**15)
    assert "both overflow and underflow" in error_of(readout, table, "fast", 255, True, True)
