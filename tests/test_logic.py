import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from limos import logic, trim

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
FAULT = ROOT / "tests" / "faults" / "readout_rounding_sign.patch"
ALL_FIGURES = logic.MODEL_BENCH.figures + logic.RESET_TEST.figures

CONVERSION = re.compile(r"^conversion (\S+) range (fine|fast) fstrim (\d+) temp_c (\S+) pull_v (\S+) code (\d+)"
                        r" ovf ([01]) udf ([01]) temp (-?\d+) reset (-?\d+) clocks (-?\d+) crossing (\S+)$")
TRIM = re.compile(r"^trim (fine|fast) t1 (\d+) code1 (\d+) t2 (\d+) code2 (\d+) gain (\d+) offset (-?\d+)$")


def parsed_model(text, source="model_bench.log"):
    figures = logic.figures_of(text, logic.MODEL_BENCH.figures, source)
    logic.check_model_bench(figures, text, source)
    return figures


def parsed_reset(text, source="reset_test.log"):
    figures = logic.figures_of(text, logic.RESET_TEST.figures, source)
    logic.check_reset_test(figures, text, source)
    return figures


# PARSING OF KNOWN OUTPUTS


def test_known_model_bench_output():
    figures = parsed_model((CASES / "model_bench.log").read_text())
    assert figures["checks"] == 2095
    assert figures["failures"] == 6
    assert figures["conversions"] == 34
    assert figures["fstrim"] == 15
    assert figures["err_fine_abs_c"] == pytest.approx(108.0)
    # other figures pass through
    assert figures["gain_fast_word"] == 13964


def test_known_reset_test_output():
    figures = parsed_reset((CASES / "reset_test.log").read_text())
    assert figures == {"reset_samples": 7842, "reset_stalls": 0, "reset_temp_ends": 2, "reset_unknowns": 0}


def test_known_reset_test_output_with_a_lost_reset():
    # the reset test on a copy of limos_ctrl whose code register lost its reset
    figures = parsed_reset((CASES / "reset_test_code_unreset.log").read_text())
    assert figures["reset_unknowns"] == 71812


MODEL_GARBLED = {
    "garbled_value": ("failures = 6", "failures = six"),
    "trailing_text": ("failures = 6", "failures = 6 of 2095"),
    "no_spaces": ("failures = 6", "failures=6"),
    "missing_failures": ("failures = 6\n", ""),
    "missing_checks": ("checks = 2095\n", ""),
    "missing_conversions": ("conversions = 34\n", ""),
    "twice": ("checks = 2095\n", "checks = 2095\nchecks = 2095\n"),
    "zero_checks": ("checks = 2095", "checks = 0"),
    "failures_without_fail_lines": ("failures = 6", "failures = 0"),
}


@pytest.mark.parametrize("case", sorted(MODEL_GARBLED))
def test_garbled_model_bench_output_fails(case):
    old, new = MODEL_GARBLED[case]
    text = (CASES / "model_bench.log").read_text()
    assert old in text
    with pytest.raises(logic.LogicError):
        parsed_model(text.replace(old, new, 1))


RESET_GARBLED = {
    "garbled_value": ("reset_unknowns = 0", "reset_unknowns = x"),
    "missing_unknowns": ("reset_unknowns = 0\n", ""),
    "missing_samples": ("reset_samples = 7842\n", ""),
    "unknowns_without_lines": ("reset_unknowns = 0", "reset_unknowns = 3"),
    "stalls_without_lines": ("reset_stalls = 0", "reset_stalls = 1"),
}


@pytest.mark.parametrize("case", sorted(RESET_GARBLED))
def test_garbled_reset_test_output_fails(case):
    old, new = RESET_GARBLED[case]
    text = (CASES / "reset_test.log").read_text()
    assert old in text
    with pytest.raises(logic.LogicError):
        parsed_reset(text.replace(old, new, 1))


def test_empty_output_fails():
    with pytest.raises(logic.LogicError, match="no conversions"):
        parsed_model("")


# THE COMMAND


def run_logic(folder, *arguments, cwd=ROOT):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "limos.logic", *arguments], cwd=cwd, env=environment,
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def bench_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    done = run_logic(folder)
    assert done.returncode == 0, done.stderr
    return logic.figures_of(done.stdout, ALL_FIGURES, "stdout"), folder


def test_bench_prints_its_figures(bench_run):
    figures, folder = bench_run
    assert figures["checks"] > 0
    assert figures["reset_samples"] > 0
    assert (folder / "limos_logic_tb.vvp").is_file() and (folder / "limos_logic_reset_tb.vvp").is_file()


def test_bench_passes(bench_run):
    figures, folder = bench_run
    failed = re.findall(r"^FAIL.*$", (folder / "limos_logic_tb.log").read_text(), re.M)
    assert figures["failures"] == 0, "\n".join(failed[:10])


def test_reset_test_passes(bench_run):
    figures, _ = bench_run
    assert figures["reset_unknowns"] == 0
    assert figures["reset_stalls"] == 0
    # the patterns take TEMP to both saturation ends
    assert figures["reset_temp_ends"] == 2


def test_bench_arithmetic_agrees_with_trim(bench_run):
    """The testbench's own trim and readout arithmetic, against limos.trim on every conversion."""
    _, folder = bench_run
    table = {name: trim.Words(16384, 0) for name in trim.RANGES}
    conversions = 0
    for line in (folder / "limos_logic_tb.log").read_text().splitlines():
        match = TRIM.match(line)
        if match:
            words = trim.derive_words(match[1], int(match[2]), int(match[3]), int(match[4]), int(match[5]))
            assert words == trim.Words(int(match[6]), int(match[7])), line
            table[match[1]] = words
        match = CONVERSION.match(line)
        if match:
            range_name, code, ovf, udf, temp = match[2], int(match[6]), match[7] == "1", match[8] == "1", int(match[9])
            assert trim.readout(table, range_name, code, ovf, udf) == temp, line
            conversions += 1
    assert conversions > 0


def test_fstrim_choice_agrees_with_trim(bench_run):
    figures, folder = bench_run
    text = (folder / "limos_logic_tb.log").read_text()
    codes = {match[1]: int(match[6]) for match in map(CONVERSION.match, text.splitlines()) if match}
    try:
        chosen = trim.choose_fstrim(25, codes["fstrim_t1"], 100, codes["fstrim_t2"]).setting
    except trim.TrimError:
        assert re.search(r"^FAIL.*an FSTRIM setting puts -20 and 120 C inside", text, re.M)
        return
    assert figures["fstrim"] == chosen


def test_missing_parameter_file_is_a_clear_error(tmp_path):
    done = run_logic(tmp_path, "--params", str(tmp_path / "nothing.txt"))
    assert done.returncode != 0
    assert "failures =" not in done.stdout
    assert len(done.stderr.strip().splitlines()) == 1
    assert "model parameter file" in done.stderr and "not found" in done.stderr


def test_garbled_parameter_file_is_a_clear_error(tmp_path):
    params = tmp_path / "garbled_params.txt"
    params.write_text("capacitor 16.5e-12\n")
    done = run_logic(tmp_path, "--params", str(params))
    assert done.returncode != 0
    assert "failures =" not in done.stdout
    assert "vvp failed on limos_logic_tb" in done.stderr and "garbled_params.txt:1" in done.stderr


def test_compile_failure_is_a_clear_error(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "broken.sv"
    broken.write_text("module limos_logic_tb;\n  initial begin oops end\nendmodule\n")
    monkeypatch.setattr(logic, "MODEL_BENCH", logic.Testbench("limos_logic_tb", (broken,), logic.MODEL_BENCH.figures))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main([]) == 1
    captured = capsys.readouterr()
    assert "failures =" not in captured.out
    assert "iverilog failed on limos_logic_tb" in captured.err


# PLANTED FAULT


def test_planted_fault_is_caught(bench_run, tmp_path):
    copy = tmp_path / "project"
    for folder in ("rtl", "model", "limos"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "tests" / "cases").mkdir(parents=True)
    shutil.copy(ROOT / "tests" / "cases" / "model_params_typ.txt", copy / "tests" / "cases")
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    done = run_logic(copy / "build", cwd=copy)
    assert done.returncode == 0, done.stderr
    figures = logic.figures_of(done.stdout, ALL_FIGURES, "stdout")
    clean, _ = bench_run
    assert figures["failures"] > clean["failures"]
    assert "from the readout arithmetic" in (copy / "build" / "limos_logic_tb.log").read_text()
