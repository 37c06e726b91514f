import numpy as np
import pytest

from scripts.agree_bench import PERIODS, WAKE, periodic_settle, spur_error, whole_circuit_lines
from scripts.edges import MeasurementError

VDD = 1.8
TREF = 1 / 49.9e6
ENABLE = 40e-9


def run(error=0.0, repeats=2, stop=None, enable_delay=2e-9):
    """Whole-circuit traces: crystal sine, en at ENABLE, and an 8x clock from enable_delay later.

    Rising edge k moves by error * sin(2 pi 2 k / 8), a pattern that repeats twice a period.
    """
    stop = stop or ENABLE + (WAKE + PERIODS + 1.2) * TREF
    time = np.arange(0, stop, 2e-12)
    differential = 0.8 * np.sin(2 * np.pi * time / TREF)
    slot = TREF / 8
    first = int(np.ceil((ENABLE + enable_delay) / slot))
    clock = np.zeros_like(time)
    for index in range(first, int(stop / slot) + 1):
        rise = index * slot + 0.2 * slot + error * np.sin(2 * np.pi * 2 * index / 8)
        clock[(time >= rise) & (time < rise + slot / 2)] = VDD
    return time, clock, differential


def test_even_clock_has_no_line_and_wakes_at_its_first_edge():
    time, clock, differential = run()
    result = whole_circuit_lines(time, clock, differential, ENABLE, VDD)
    assert result["csr_db"] > 60
    assert result["settle_ns"] == pytest.approx(2.0 + 0.2 * 2.505, abs=0.6)
    assert result["tref_ns"] == pytest.approx(1e9 * TREF, rel=1e-4)


def test_known_pattern_gives_its_line():
    # A pattern of amplitude a that repeats twice a period puts lines at 6 and 10 times the
    # crystal frequency. With half-slot pulses the line at n carries sin(pi n / 16) against the
    # carrier's 1, so CSR = Tref / (8 pi a sin(3 pi / 8)).
    for error in (10e-12, 20e-12):
        time, clock, differential = run(error)
        result = whole_circuit_lines(time, clock, differential, ENABLE, VDD)
        expected = TREF / (8 * np.pi * error * np.sin(3 * np.pi / 8))
        assert result["csr_db"] == pytest.approx(20 * np.log10(expected), abs=0.15)
        assert result["worst"] in (6, 10)


def test_run_ending_inside_the_window_fails():
    time, clock, differential = run(stop=ENABLE + (WAKE + PERIODS - 0.3) * TREF)
    with pytest.raises(MeasurementError):
        whole_circuit_lines(time, clock, differential, ENABLE, VDD)


def test_output_that_never_starts_fails():
    time, _, differential = run()
    with pytest.raises(MeasurementError):
        whole_circuit_lines(time, np.zeros_like(time), differential, ENABLE, VDD)


def test_spur_error_is_the_distance_either_way():
    assert spur_error(21.5, 24.0) == pytest.approx(2.5)
    assert spur_error(24.0, 21.5) == pytest.approx(2.5)


def test_wake_ends_where_the_train_starts_repeating():
    slot = TREF / 8
    rising = ENABLE + 1e-9 + slot * np.arange(40)
    # edges 0 to 3 come more than 10% of a slot (251 ps) before their repeats
    rising[:6] -= np.array([900e-12, 600e-12, 400e-12, 260e-12, 240e-12, 100e-12])
    assert periodic_settle(rising, ENABLE, TREF) == pytest.approx(rising[4] - ENABLE, abs=1e-15)
    # a late edge at the end is not settled, however good the start
    rising[-1] += 300e-12
    with pytest.raises(MeasurementError):
        periodic_settle(rising, ENABLE, TREF)


def test_wake_needs_two_periods_of_edges():
    with pytest.raises(MeasurementError):
        periodic_settle(ENABLE + 1e-9 + TREF / 8 * np.arange(12), ENABLE, TREF)
