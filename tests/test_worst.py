import pytest

from measure.errors import MeasurementError
from measure.worst import worst

RESULTS = [("tt", 0.21), ("ss", -0.43), ("ff", 0.37)]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    results = RESULTS[::order]
    assert worst(results, "max") == (0.37, "ff")
    assert worst(results, "min") == (-0.43, "ss")
    assert worst(results, "abs") == (-0.43, "ss")
    assert worst(dict(results), "max") == (0.37, "ff")


@pytest.mark.parametrize("results", [[("ss", 150.0), ("ff", 180.0)], [("ff", 180.0), ("ss", 150.0)]])
def test_two_corners_both_orders(results):
    assert worst(results, "max") == (180.0, "ff")
    assert worst(results, "min") == (150.0, "ss")


def test_bad_inputs_fail():
    with pytest.raises(MeasurementError, match="no corner results"):
        worst({}, "max")
    with pytest.raises(MeasurementError, match="corner ss has no finite result"):
        worst({"tt": 1.0, "ss": float("nan")}, "max")
    with pytest.raises(MeasurementError, match="unknown sense"):
        worst(RESULTS, "largest")
