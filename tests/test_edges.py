import numpy as np
import pytest

from scripts import edges

VDD = 1.8
TREF = 20.04e-9
SLOT = TREF / 8
ENABLE = 40e-9
STEP = 2e-12
RAMP = 40e-12


def reference(time):
    return 0.8 * np.sin(2 * np.pi * time / TREF)


def pulse_train(time, starts, widths, peak=VDD):
    """Trapezoid pulses of the given rising times and high times."""
    value = np.zeros_like(time)
    for start, width, height in zip(starts, widths, np.broadcast_to(peak, len(starts))):
        up = np.clip((time - start) / RAMP, 0, 1)
        down = np.clip((time - start - width) / RAMP, 0, 1)
        value += height * (up - down)
    return value


def enable_trace(time):
    return VDD * np.clip((time - ENABLE) / 100e-12, 0, 1)


def clock_case(per_period=8, duty=0.5, stop=380e-9, drop=None, start=ENABLE + 5e-9):
    time = np.arange(0, stop, STEP)
    slot = TREF / per_period
    # first rising edge a quarter slot after a crystal rising crossing
    starts = np.arange(start + slot / 4, stop - slot, slot)
    if drop is not None:
        starts = np.delete(starts, drop)
    clock = pulse_train(time, starts, np.full(starts.size, duty * slot))
    return time, clock, starts


def figures(time, clock, current=None):
    if current is None:
        current = np.full(time.size, 1.2e-3)
    return edges.clock_figures(time, clock, reference(time), enable_trace(time), current, VDD)


def test_known_train():
    time, clock, _ = clock_case()
    result = figures(time, clock)
    assert result["edges"] == [8] * 8
    assert len(result["duty_pct"]) == 64
    assert all(abs(value - 50.0) < 0.5 for value in result["duty_pct"])
    assert result["idd_ma"] == pytest.approx(1.2, rel=1e-6)
    assert result["early_edges"] == 0
    assert result["runts"] == 0
    assert result["tref_ns"] == pytest.approx(20.04, rel=1e-4)
    assert result["window_ns"][0] >= 180.0


@pytest.mark.parametrize("per_period", [4, 16])
def test_factor_of_two_shows(per_period):
    time, clock, _ = clock_case(per_period=per_period)
    assert figures(time, clock)["edges"] == [per_period] * 8


def test_duty_reads_the_high_time():
    time, clock, _ = clock_case(duty=0.4)
    duty = figures(time, clock)["duty_pct"]
    assert all(abs(value - 40.0) < 0.5 for value in duty)


def test_swapped_edges_read_as_the_complement():
    time, clock, _ = clock_case(duty=0.4)
    running = time > ENABLE + 5e-9
    inverted = np.where(running, VDD - clock, 0.0)
    duty = figures(time, inverted)["duty_pct"]
    assert all(abs(value - 60.0) < 0.5 for value in duty)


def test_missing_edge_at_period_boundary():
    time, clock, starts = clock_case()
    result = figures(time, clock)
    low, high = (value * 1e-9 for value in result["window_ns"])
    boundary = low + 3 * TREF
    # the edge just after the fourth boundary, where a fixed grid could push it across
    victim = int(np.nonzero(starts > boundary)[0][0])
    time, clock, _ = clock_case(drop=victim)
    counts = figures(time, clock)["edges"]
    assert counts == [8, 8, 8, 7, 8, 8, 8, 8]


def test_runt_pulse_counts_as_extra_edge():
    time, clock, starts = clock_case()
    result = figures(time, clock)
    low = result["window_ns"][0] * 1e-9
    where = starts[(starts > low + 2 * TREF)][0] + 0.6 * SLOT
    clock = clock + pulse_train(time, [where], [0.1 * SLOT], peak=0.7 * VDD)
    result = figures(time, clock)
    assert result["runts"] == 1
    assert result["edges"][2] == 9
    assert sum(result["edges"]) == 65


def test_current_averages_running_window_only():
    time, clock, _ = clock_case()
    current = np.where(time < ENABLE + 100e-9, 0.76e-3, 2.2e-3)
    assert figures(time, clock, current)["idd_ma"] == pytest.approx(2.2, rel=1e-3)


def test_sleep_gives_no_early_edges_and_a_pulse_before_enable_shows():
    time, clock, _ = clock_case()
    assert figures(time, clock)["early_edges"] == 0
    stray = clock + pulse_train(time, [10e-9], [1e-9])
    assert figures(time, stray)["early_edges"] == 1


def test_settle_counts_from_enable():
    time = np.arange(0, 380e-9, STEP)
    wrong = np.arange(ENABLE + 2e-9, ENABLE + 30e-9, 2 * SLOT)
    right = np.arange(ENABLE + 30e-9 + SLOT, 375e-9, SLOT)
    clock = pulse_train(time, np.concatenate((wrong, right)),
                        np.concatenate((np.full(wrong.size, SLOT), np.full(right.size, SLOT / 2))))
    settle = figures(time, clock)["settle_ns"]
    assert settle == pytest.approx((right[0] - ENABLE) * 1e9, abs=0.2)


def test_never_settled_reports_the_whole_run():
    time, clock, _ = clock_case(duty=0.3)
    settle = figures(time, clock)["settle_ns"]
    assert settle == pytest.approx((time[-1] - ENABLE) * 1e9, abs=0.2)


def test_short_trace_fails():
    time, clock, _ = clock_case(stop=300e-9)
    with pytest.raises(edges.MeasurementError):
        figures(time, clock)


def test_flat_crystal_fails():
    time, clock, _ = clock_case()
    with pytest.raises(edges.MeasurementError):
        edges.clock_figures(time, clock, np.zeros(time.size), enable_trace(time),
                            np.ones(time.size), VDD)


def test_nan_in_trace_fails():
    time, clock, _ = clock_case()
    clock[1000] = np.nan
    with pytest.raises(edges.MeasurementError):
        figures(time, clock)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_picks_either_order(order):
    values = {order[0]: 61.0 if order[0] == "a" else 75.0,
              order[1]: 61.0 if order[1] == "a" else 75.0}
    assert edges.smallest(values) == ("a", 61.0)
    assert edges.largest(values) == ("b", 75.0)


def test_amplitude_of_known_sine():
    time = np.arange(0, 100e-9, 10e-12)
    value = 0.9 + 0.07 * np.sin(2 * np.pi * time / TREF)
    assert edges.amplitude(time, value, 20e-9, 80e-9) == pytest.approx(0.07, rel=1e-3)


def test_last_drift_known_slope_and_largest_either_order():
    period = 20e-9
    time = np.linspace(0, 4 * period, 4001)
    reference = np.arange(5) * period
    rising = {"a": 1e3 * time, "b": -3e3 * time}
    # a ramp moves its cycle mean by slope times one period
    assert edges.last_drift(time, rising, reference) == ("b", pytest.approx(3e3 * period))
    swapped = {"b": rising["a"], "a": rising["b"]}
    assert edges.last_drift(time, swapped, reference) == ("a", pytest.approx(3e3 * period))


def test_last_drift_needs_two_whole_periods():
    time = np.linspace(0, 40e-9, 401)
    with pytest.raises(edges.MeasurementError):
        edges.last_drift(time, {"a": time}, np.array([0.0, 20e-9]))
