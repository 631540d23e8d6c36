import numpy as np
import pytest

from limos import measure

CASES = "tests/cases"


def test_straight_ramp_has_no_inl():
    time = np.linspace(0, 8e-6, 801)
    assert measure.ramp_inl_lsb(time, 0.1 + 1e5 * time, 0.0, 2.0) == pytest.approx(0, abs=1e-9)


def test_bowed_ramp_inl_is_two_thirds_of_the_bow():
    # a parabola c (t - h)^2 over 2h leaves 2/3 c h^2 at the ends of its best-fit line
    time = np.linspace(0, 8e-6, 8001)
    bow = 9.375e7 * (time - 4e-6) ** 2
    inl = measure.ramp_inl_lsb(time, 0.1 + 1e5 * time + bow, 0.0, 2.0)
    assert inl == pytest.approx(1e-3 / (1e5 * 50e-9), rel=0.01)
    assert measure.ramp_inl_lsb(time, 0.1 + 1e5 * time - bow, 0.0, 2.0) == pytest.approx(inl, rel=1e-6)


def test_inl_counts_lsb_of_the_ramp_itself():
    time = np.linspace(0, 8e-6, 8001)
    bow = 9.375e7 * (time - 4e-6) ** 2
    steep = measure.ramp_inl_lsb(time, 0.1 + 2e5 * time + bow, 0.0, 3.0)
    assert steep == pytest.approx(0.1, rel=0.01)


def test_falling_ramp_is_refused():
    time = np.linspace(0, 8e-6, 801)
    with pytest.raises(measure.MeasureError, match="falls"):
        measure.ramp_inl_lsb(time, 1.0 - 1e5 * time, 0.0, 2.0)


def test_window_selects_voltage_range():
    time = np.linspace(0, 10e-6, 1001)
    volts = 1e5 * time
    assert measure.ramp_slope(time, volts, 0.2, 0.8) == pytest.approx(1e5)
    with pytest.raises(measure.MeasureError, match="samples"):
        measure.ramp_slope(time, volts, 2.0, 3.0)


def test_slope_ratio_order():
    assert measure.slope_ratio(1e5, 4e5) == pytest.approx(4.0)
    assert measure.slope_ratio(4e5, 1e5) == pytest.approx(0.25)
    with pytest.raises(measure.MeasureError):
        measure.slope_ratio(-1e5, 4e5)


def test_best_fit_deviation_of_a_parabola():
    x = np.linspace(-1, 1, 20001)
    assert measure.best_fit_deviation(x, 3 * x + x**2) == pytest.approx((2 / 3) / 3, rel=1e-3)
    assert measure.best_fit_deviation(x, -3 * x - x**2) == pytest.approx((2 / 3) / 3, rel=1e-3)


def test_trimmed_errors_of_an_exact_line():
    conversions = [(temp, 100 + temp) for temp in (-20, 0, 25, 45, 65, 85, 100, 120)]
    errors, _ = measure.trimmed_errors("fast", conversions)
    assert max(abs(error) for error in errors.values()) <= 1 / 256


def test_trimmed_errors_show_a_cold_bow_with_its_sign():
    conversions = [(temp, 100 + temp + (3 if temp == -20 else 0)) for temp in (-20, 0, 25, 45, 65, 85, 100, 120)]
    errors, _ = measure.trimmed_errors("fast", conversions)
    assert errors[-20] == pytest.approx(3, abs=1 / 256)
    assert errors[120] == pytest.approx(0, abs=1 / 256)


def test_trimmed_errors_need_both_trim_points():
    with pytest.raises(measure.MeasureError, match="100"):
        measure.trimmed_errors("fast", [(25, 125), (45, 145)])


def test_worst_abs_in_both_orders():
    assert measure.worst_abs([1.0, -3.0, 2.0]) == 3.0
    assert measure.worst_abs([2.0, -3.0, 1.0][::-1]) == 3.0
    assert measure.worst_abs([-0.5, 2.5]) == 2.5


def test_span_fraction():
    assert measure.span_fraction(40, 200, 8) == pytest.approx(0.625)


def test_supply_shift_is_largest_minus_smallest():
    # 1 C/LSB: one clock of 50 ns is one degree
    times = [5.0e-6, 5.1e-6, 4.95e-6]
    assert measure.supply_shift_c(times, 2**14) == pytest.approx(3.0)
    assert measure.supply_shift_c(times[::-1], 2**14) == pytest.approx(3.0)
    assert measure.supply_shift_c(times, 2**13) == pytest.approx(1.5)


def test_supply_shift_is_not_rounded_to_codes():
    assert measure.supply_shift_c([5.0e-6, 5.0e-6 + 0.8 * 50e-9], 2**14) == pytest.approx(0.8)


def test_supply_shift_refuses_missing_crossings():
    with pytest.raises(measure.MeasureError):
        measure.supply_shift_c([5e-6], 2**14)
    with pytest.raises(measure.MeasureError):
        measure.supply_shift_c([5e-6, float("nan")], 2**14)


def test_wrdata_reads_columns():
    time, columns = measure.read_wrdata(f"{CASES}/ramp_wrdata.txt", ["ramp", "sense"])
    assert list(time) == [0.0, 1e-6, 2e-6]
    assert list(columns["sense"]) == [0.5, 0.5, 0.5]


def test_wrdata_missing_file():
    with pytest.raises(measure.MeasureError, match="not found"):
        measure.read_wrdata(f"{CASES}/no_such_file.txt", ["ramp"])


def test_wrdata_garbled_file():
    with pytest.raises(measure.MeasureError, match="ramp_garbled.txt:2"):
        measure.read_wrdata(f"{CASES}/ramp_garbled.txt", ["ramp", "sense"])
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_wrdata(f"{CASES}/ramp_wrdata.txt", ["ramp"])
