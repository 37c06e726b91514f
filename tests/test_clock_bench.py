import numpy as np
import pytest

from scripts.clock_bench import arm_resistance
from scripts.edges import MeasurementError
from scripts.rawfile import unique_time

PERIOD = 20.04e-9


def arm(resistance, reactance=-800.0, current=1e-3, cycles=6):
    time = np.arange(0, cycles * PERIOD, 5e-12)
    phase = 2 * np.pi * time / PERIOD
    flowing = current * np.sin(phase)
    # pins' voltage across the arm: a real part that feeds it and a large reactive part
    differential = resistance * flowing + reactance * current * np.cos(phase)
    return time, differential, flowing


@pytest.mark.parametrize("resistance", [8.4, 21.0])
def test_known_resistance(resistance):
    amplitude, found = arm_resistance(*arm(resistance))
    assert found == pytest.approx(resistance, rel=0.01)
    assert amplitude == pytest.approx(np.hypot(resistance, 800.0) * 1e-3, rel=0.01)


def test_lossy_core_reads_negative():
    _, found = arm_resistance(*arm(-5.0))
    assert found == pytest.approx(-5.0, rel=0.02)


def test_reactive_part_does_not_leak_in():
    _, small = arm_resistance(*arm(8.4, reactance=-400.0))
    _, large = arm_resistance(*arm(8.4, reactance=-1600.0))
    assert small == pytest.approx(large, rel=0.01)


def test_still_arm_fails():
    time, differential, _ = arm(8.4)
    with pytest.raises(MeasurementError):
        arm_resistance(time, differential, np.zeros(time.size))


def test_repeated_time_points_are_dropped():
    time, keep = unique_time(np.array([0.0, 1.0, 1.0, 2.0]))
    assert list(time) == [0.0, 1.0, 2.0]
    assert list(keep) == [True, True, False, True]
