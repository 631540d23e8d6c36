import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "ctrl_cosim.sp"
VVP = ROOT / "build" / "rtl" / "limos_ctrl.vvp"

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


@pytest.fixture(scope="module")
def vvp():
    subprocess.run(["make", "-C", str(ROOT / "rtl"), "rtl"], check=True)
    # Without it ngspice only warns and carries on, or hangs in the first step
    assert VVP.is_file(), f"{VVP} was not built"
    return VVP


def run_deck(folder):
    """Run the smoke deck with $ROOT replaced and return its figures.

    ngspice lowercases the strings of a .model line, sim_args included, so an
    absolute root with capitals would not load. The run therefore sees the root
    through a lowercase symlink in its own folder and a relative path. By hand,
    from the repository root:
        sed 's|\\$ROOT|.|' benches/ctrl_cosim.sp > /tmp/ctrl_cosim.sp
        ngspice -b /tmp/ctrl_cosim.sp
    """
    (folder / "root").symlink_to(ROOT)
    deck = folder / "ctrl_cosim.sp"
    deck.write_text(DECK.read_text().replace("$ROOT", "root"))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    (folder / "ctrl_cosim.log").write_text(log)
    assert result.returncode == 0, log[-2000:]
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, log


@pytest.fixture(scope="module")
def figures(vvp, tmp_path_factory):
    found, log = run_deck(tmp_path_factory.mktemp("ctrl_cosim"))
    assert "Unable to open input file" not in log, "d_cosim did not load the vvp"
    assert "mismatched XSPICE/co-simulator" not in log, "port counts differ from the wrapper"
    assert "code_5" in found, "the deck printed no results:\n" + log[-2000:]
    return found


# Conversions in the deck: crossing in clocks after the ramp release, or none
CASES = {
    1: dict(range_q=1, code=102, ovf=0, udf=0, clocks=103),   # fast, 100.5
    2: dict(range_q=0, code=602, ovf=0, udf=0, clocks=603),   # fine, 600.5
    3: dict(range_q=1, code=255, ovf=1, udf=0, clocks=256),   # fast, none
    4: dict(range_q=0, code=1023, ovf=1, udf=0, clocks=1024),  # fine, none
    5: dict(range_q=1, code=0, ovf=0, udf=1, clocks=None),    # fast, high before release
}


@pytest.mark.parametrize("conversion", sorted(CASES))
def test_conversion(figures, conversion):
    expected = CASES[conversion]
    assert figures[f"code_{conversion}"] == expected["code"]
    assert figures[f"ovf_{conversion}"] == expected["ovf"]
    assert figures[f"udf_{conversion}"] == expected["udf"]
    assert figures[f"range_q_{conversion}"] == expected["range_q"]
    if expected["clocks"] is not None:
        assert figures[f"ramp_clocks_{conversion}"] == pytest.approx(expected["clocks"], abs=0.05)


def test_latency(figures):
    # Crossing 100.5 clocks after release; the stop is the third rising edge after it
    assert figures["latency_clocks"] == pytest.approx(2.5, abs=0.05)


def test_testbench():
    result = subprocess.run(["make", "-C", str(ROOT / "rtl"), "rtl-tb"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert re.search(r"^failures = 0$", result.stdout, re.M)
    assert re.search(r"^reset_unknowns = 0$", result.stdout, re.M)


def test_synthesis():
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on the path")
    result = subprocess.run(["make", "-C", str(ROOT / "rtl"), "rtl-synth"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
