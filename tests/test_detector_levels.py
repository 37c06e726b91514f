import numpy as np
import pytest

from scripts.detector_levels import SETTLE, levels_from_trace, ramp_points
from scripts.edges import MeasurementError

VDD = 1.8


def ramp():
    points = ramp_points()
    time = np.linspace(0, points[-1][0], 20001)
    amplitude = np.interp(time, [point[0] for point in points], [point[1] for point in points])
    return time, amplitude, points[3][0]


def comparator(time, amplitude, top, assert_at, release_at):
    """Output of a detector with hysteresis on the ramp."""
    rising = time <= top
    high = np.where(rising, amplitude > assert_at, amplitude > release_at)
    high &= ~rising | (amplitude > assert_at)
    return VDD * high.astype(float)


def test_known_levels():
    time, amplitude, top = ramp()
    trip = comparator(time, amplitude, top, 0.92, 0.84)
    over = comparator(time, amplitude, top, 1.25, 1.21)
    levels = levels_from_trace(time, amplitude, trip, over, VDD, top)
    assert levels["trip"] == pytest.approx(0.92, abs=2e-3)
    assert levels["release"] == pytest.approx(0.84, abs=2e-3)
    assert levels["over"] == pytest.approx(1.25, abs=2e-3)
    assert levels["over_release"] == pytest.approx(1.21, abs=2e-3)


def test_outputs_are_not_swapped():
    time, amplitude, top = ramp()
    trip = comparator(time, amplitude, top, 1.25, 1.21)
    over = comparator(time, amplitude, top, 0.92, 0.84)
    levels = levels_from_trace(time, amplitude, trip, over, VDD, top)
    assert levels["trip"] == pytest.approx(1.25, abs=2e-3)
    assert levels["over"] == pytest.approx(0.92, abs=2e-3)


def test_asserted_from_the_start_fails():
    time, amplitude, top = ramp()
    trip = np.full(time.size, VDD)
    over = comparator(time, amplitude, top, 1.25, 1.21)
    with pytest.raises(MeasurementError, match="already asserted"):
        levels_from_trace(time, amplitude, trip, over, VDD, top)


def test_stuck_after_the_top_fails():
    time, amplitude, top = ramp()
    trip = comparator(time, amplitude, top, 0.92, 0.84)
    over = comparator(time, amplitude, top, 1.25, 0.3)
    with pytest.raises(MeasurementError, match="over never releases"):
        levels_from_trace(time, amplitude, trip, over, VDD, top)


def test_never_asserting_fails():
    time, amplitude, top = ramp()
    trip = np.zeros(time.size)
    over = comparator(time, amplitude, top, 1.25, 1.21)
    with pytest.raises(MeasurementError, match="trip never asserts"):
        levels_from_trace(time, amplitude, trip, over, VDD, top)


def test_trace_without_settling_fails():
    time, amplitude, top = ramp()
    late = time > SETTLE
    trip = comparator(time, amplitude, top, 0.92, 0.84)
    with pytest.raises(MeasurementError):
        levels_from_trace(time[late], amplitude[late], trip[late], trip[late], VDD, top)


def test_short_trace_fails():
    with pytest.raises(MeasurementError):
        levels_from_trace(np.array([0.0]), np.array([0.5]), np.array([0.0]), np.array([0.0]),
                          VDD, 1e-6)
