import math

import numpy as np
import pytest

from scripts import spectrum
from scripts.edges import MeasurementError

TREF = 20.04e-9
SLOT = TREF / 8


def train(periods=3, shift=None, duty=0.5):
    """Rising and falling edges of 8 pulses a period, each moved by shift(ideal time)."""
    shift = shift or (lambda time: 0.0)
    ideal_rise = np.arange(8 * periods) * SLOT + SLOT / 4
    ideal_fall = ideal_rise + duty * SLOT
    rising = np.array([time + shift(time) for time in ideal_rise])
    falling = np.array([time + shift(time) for time in ideal_fall])
    return rising, falling


def csr(rising, falling, start=TREF, periods=1):
    coefficients = spectrum.lines(rising, falling, start, TREF, periods)
    return coefficients, spectrum.carrier_to_spur(coefficients)


def test_clean_train_has_only_the_carrier():
    coefficients, (ratio, _) = csr(*train())
    assert abs(coefficients[8]) == pytest.approx(1 / math.pi, rel=1e-9)
    assert ratio > 200


def test_two_per_period_pattern():
    # a = 12.6 ps repeating twice a period: CSR = Tref / (8 pi a), lines at 6 and 10
    amplitude = 12.6e-12
    pattern = train(shift=lambda time: amplitude * math.sin(4 * math.pi * time / TREF))
    _, (ratio, worst) = csr(*pattern)
    assert ratio == pytest.approx(20 * math.log10(TREF / (8 * math.pi * amplitude)), abs=0.05)
    assert worst in (6, 10)

    doubled = train(shift=lambda time: 2 * amplitude * math.sin(4 * math.pi * time / TREF))
    _, (lower, _) = csr(*doubled)
    assert ratio - lower == pytest.approx(6.02, abs=0.1)


def test_one_late_rising_edge():
    # one edge moved by d gives every line d / Tref against a carrier of 1 / pi
    late = 50e-12
    rising, falling = train()
    rising[10] += late
    _, (ratio, _) = csr(rising, falling)
    assert ratio == pytest.approx(20 * math.log10(TREF / (math.pi * late)), abs=0.1)


def test_longer_window_keeps_the_lines():
    pattern = train(periods=5, shift=lambda time: 8e-12 * math.sin(2 * math.pi * time / TREF))
    one, (ratio_one, _) = csr(*pattern)
    three, (ratio_three, _) = csr(*pattern, periods=3)
    assert ratio_three == pytest.approx(ratio_one, abs=0.01)
    assert abs(three[7]) == pytest.approx(abs(one[7]), rel=1e-3)


def test_window_starting_high():
    rising, falling = train()
    start = rising[8] + 0.1 * SLOT
    coefficients = spectrum.lines(rising, falling, start, TREF)
    assert abs(coefficients[8]) == pytest.approx(1 / math.pi, rel=1e-9)


def test_worst_line_in_either_order():
    assert spectrum.carrier_to_spur({8: 1.0, 3: 0.01, 5: 0.02})[1] == 5
    assert spectrum.carrier_to_spur({8: 1.0, 3: 0.02, 5: 0.01})[1] == 3
    assert spectrum.carrier_to_spur({8: 1.0, 3: 0.02, 5: 0.01})[0] == pytest.approx(
        20 * math.log10(50))


def test_edge_errors_sign_and_size():
    rising, _ = train()
    rising[9] += 30e-12
    errors = spectrum.edge_errors(rising, TREF, TREF, 8)
    assert errors[1] == pytest.approx(30e-12 * 7 / 8, rel=1e-6)
    assert errors[0] == pytest.approx(-30e-12 / 8, rel=1e-6)


def test_edge_count_must_match():
    rising, _ = train()
    with pytest.raises(MeasurementError):
        spectrum.edge_errors(np.delete(rising, 9), TREF, TREF, 8)


def test_garbled_trains_fail():
    rising, falling = train()
    with pytest.raises(MeasurementError):
        spectrum.lines(rising, np.delete(falling, 4), TREF, TREF)
    with pytest.raises(MeasurementError):
        spectrum.lines([], [], TREF, TREF)
    with pytest.raises(MeasurementError):
        spectrum.lines(rising, falling, 0.0, TREF)
    with pytest.raises(MeasurementError):
        spectrum.carrier_to_spur({3: 0.1})
