import pytest

from limos import bench


@pytest.mark.parametrize("given, range_name", [("1", "fast"), ("1.0", "fast"), ("0", "fine"), ("0.0", "fine")])
def test_range_parameter_as_signoff_writes_it(given, range_name):
    assert bench.range_from_signoff(given) == range_name


@pytest.mark.parametrize("given", ["2", "0.5", "fast", ""])
def test_range_parameter_out_of_range_is_refused(given):
    with pytest.raises(ValueError, match="SIGNOFF_RANGE"):
        bench.range_from_signoff(given)
