import subprocess
from pathlib import Path

import numpy as np
import pytest

from limos import measure, model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def write_ramp(path, release=2.0005e-6, start=0.127, slope=0.07e6, pedestal=0.125, falls=1):
    """A wrdata file of rst, vramp and bot as the release and ramp decks write it, from 1.9 us."""
    time = np.arange(1.9e-6, 6e-6, 5e-9)
    rst = np.where(time < release, 1.2, 0.0)
    if falls == 2:
        rst = np.where((time > 3e-6) & (time < 3.5e-6), 1.2, rst)
    vramp = np.where(time < release, pedestal, start + slope * (time - release))
    bot = np.full_like(time, pedestal)
    bot[time > 1.95e-6] -= 0.002  # BOT moves before the release
    rows = np.column_stack([time, rst, time, vramp, time, bot])
    np.savetxt(path, rows)
    return path


# RAMP LINE

def test_ramp_line_known_slope_and_start(tmp_path):
    ramp = model.ramp_line(write_ramp(tmp_path / "ramp.txt"), 1.2, "test")
    assert ramp.slope == pytest.approx(0.07e6, rel=1e-6)
    assert ramp.start == pytest.approx(0.127, abs=2e-4)  # RST crosses 0.6 V within one 5 ns step
    assert ramp.pedestal == pytest.approx(0.125, abs=1e-9)  # in reset at the start, not at the release


def test_ramp_line_other_slope(tmp_path):
    ramp = model.ramp_line(write_ramp(tmp_path / "ramp.txt", slope=0.14e6, start=0.13), 1.2, "test")
    assert ramp.slope == pytest.approx(0.14e6, rel=1e-6)
    assert ramp.start == pytest.approx(0.13, abs=4e-4)


def test_ramp_line_two_releases_fail(tmp_path):
    with pytest.raises(model.ModelError, match="falls 2 times"):
        model.ramp_line(write_ramp(tmp_path / "ramp.txt", falls=2), 1.2, "test")


def test_ramp_line_missing_or_garbled_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="not found"):
        model.ramp_line(tmp_path / "none.txt", 1.2, "test")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e-6 1.2 1e-6 0.1\n2e-6 x 2e-6 0.1 2e-6 0.1\n")
    with pytest.raises(measure.MeasureError):
        model.ramp_line(garbled, 1.2, "test")


# COMPARATOR

def test_delay_and_offset_known_answer():
    delay, offset, slope_fine, slope_fast = 60e-9, 2e-3, 0.018e6, 0.072e6
    found = model.delay_and_offset(delay + offset / slope_fine, slope_fine, delay + offset / slope_fast, slope_fast)
    assert found == pytest.approx((delay, offset), rel=1e-9)


def test_delay_and_offset_negative_offset():
    delay, offset, slope_fine, slope_fast = 80e-9, -1.5e-3, 0.02e6, 0.08e6
    found = model.delay_and_offset(delay + offset / slope_fine, slope_fine, delay + offset / slope_fast, slope_fast)
    assert found == pytest.approx((delay, offset), rel=1e-9)


def test_delay_and_offset_needs_two_slopes():
    with pytest.raises(model.ModelError):
        model.delay_and_offset(100e-9, 0.02e6, 90e-9, 0.02e6)


# MODEL OUTPUT

def test_worst_difference_both_orders():
    assert model.worst_difference([(59, 59), (131, 130), (200, 202)]) == 2
    assert model.worst_difference([(200, 202), (131, 130), (59, 59)]) == 2
    assert model.worst_difference([(10, 12), (20, 19)]) == 2
    assert model.worst_difference([(20, 19), (10, 12)]) == 2
    with pytest.raises(model.ModelError):
        model.worst_difference([])


def test_parse_conversions(tmp_path):
    text = ("conversion fine 6 25.000 3.300 code 414 ovf 0 udf 0 temp -25088 clocks 415\n"
            "conversion fast 6 -20.000 3.300 code 0 ovf 0 udf 1 temp -32768 clocks 0\njobs done\n")
    results = model.parse_conversions(text, 2, tmp_path / "log")
    assert results["fine", 6, 25.0, 3.3] == (414, 0, 0, -25088)
    assert results["fast", 6, -20.0, 3.3] == (0, 0, 1, -32768)


def test_parse_conversions_garbled_or_short(tmp_path):
    with pytest.raises(model.ModelError, match="unparsed"):
        model.parse_conversions("conversion fine 6 25 3.3 code x\njobs done\n", 1, tmp_path / "log")
    with pytest.raises(model.ModelError, match="not 2"):
        model.parse_conversions("conversion fine 6 25.000 3.300 code 4 ovf 0 udf 0 temp 1 clocks 5\njobs done\n", 2,
                                tmp_path / "log")
    with pytest.raises(model.ModelError, match="before its last job"):
        model.parse_conversions("conversion fine 6 25.000 3.300 code 4 ovf 0 udf 0 temp 1 clocks 5\n", 1, tmp_path / "log")


# THE SYSTEMVERILOG MODEL

def flat_parameters(temps=(-20, 120), delay=10e-9):
    """VSENSE 0.5 V, VPED 0.1 V, 1 uA fine and 4 uA fast into 20 pF, no offset, no release step."""
    sensor = np.array([[temp, 0.5, 0.1, 1e-6, 4e-6] for temp in temps])
    parameters = model.Parameters(vdda=3.3, sensor=sensor, c_fixed=20e-12, c_unit=1e-12)
    parameters.release = [(27, 0.0, 0.0)]
    parameters.comparator = [(27, delay, 0.0)]
    return parameters


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


def test_model_codes_known_answer(vvp, tmp_path):
    # 0.4 V at 1 uA into 20 pF is 8 us, 160 clocks, plus 10 ns; the logic's code is floor(crossing) + 2
    params = tmp_path / "params.txt"
    params.write_text(flat_parameters().text("test"))
    jobs = ["convert fine 0 27 3.3", "convert fast 0 27 3.3", "convert fast 4 27 3.3"]
    results = model.model_conversions(vvp, params, jobs, tmp_path, "known")
    assert results["fine", 0, 27.0, 3.3][:3] == (162, 0, 0)
    assert results["fast", 0, 27.0, 3.3][:3] == (42, 0, 0)   # 2 us + 10 ns
    assert results["fast", 4, 27.0, 3.3][:3] == (50, 0, 0)   # 24 pF: 2.4 us + 10 ns


def test_model_overflow_and_underflow(vvp, tmp_path):
    params = tmp_path / "params.txt"
    parameters = flat_parameters()
    parameters.sensor[:, 1] = [0.05, 3.0]  # below the pedestal at -20 C, past full scale at 120 C
    params.write_text(parameters.text("test"))
    results = model.model_conversions(vvp, params, ["convert fast 0 -20 3.3", "convert fine 0 120 3.3"], tmp_path, "ends")
    assert results["fast", 0, -20.0, 3.3] == (0, 0, 1, -32768)
    assert results["fine", 0, 120.0, 3.3][:3] == (1023, 1, 0)


def test_model_refuses_garbled_parameters(vvp, tmp_path):
    params = tmp_path / "params.txt"
    params.write_text(flat_parameters().text("test").replace("capacitor", "capacitor 1e-12 x"))
    with pytest.raises(model.ModelError):
        model.model_conversions(vvp, params, ["convert fine 0 27 3.3"], tmp_path, "garbled")
    with pytest.raises(model.ModelError):
        model.model_conversions(vvp, tmp_path / "none.txt", ["convert fine 0 27 3.3"], tmp_path, "missing")


def test_model_refuses_a_release_row_of_another_width(vvp, tmp_path):
    # a release row of fine, fast and the two charges after a range move, which the model no longer takes
    params = tmp_path / "params.txt"
    text = flat_parameters().text("test")
    assert "release 27 0.000000e+00 0.000000e+00\n" in text
    params.write_text(text.replace("release 27 0.000000e+00 0.000000e+00", "release 27 0 0 0 0"))
    with pytest.raises(model.ModelError):
        model.model_conversions(vvp, params, ["convert fine 0 27 3.3"], tmp_path, "wide")
    log = (tmp_path / "wide.log").read_text()
    assert "params.txt:" in log and "6 fields, expected 4" in log
