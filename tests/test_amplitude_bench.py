import pytest

from scripts import amplitude_bench
from scripts.amplitude_bench import codes_in_use, largest_ratio, steady_amplitude
from scripts.clock_bench import ESR, FIRST_LOAD, FREQUENCY
from scripts.edges import MeasurementError


def limiting(amplitude, scale, loss=3.0):
    """Rneg of a current-limited core with losses on the pins."""
    return scale / amplitude - loss


@pytest.mark.parametrize("order", [1, -1])
def test_steady_amplitude_between_points(order):
    points = [(0.8, limiting(0.8, 12.0)), (1.2, limiting(1.2, 12.0))][::order]
    assert steady_amplitude(points) == pytest.approx(12.0 / (ESR + 3.0), rel=1e-9)


def test_extrapolates_below_the_points():
    points = [(0.8, limiting(0.8, 6.0)), (1.2, limiting(1.2, 6.0))]
    assert steady_amplitude(points) == pytest.approx(6.0 / (ESR + 3.0), rel=1e-9)


def test_bracketing_pair_is_used():
    # a bend above the crossing must not move it
    points = [(0.8, limiting(0.8, 12.0)), (1.2, limiting(1.2, 12.0)), (1.6, 20.0)]
    assert steady_amplitude(points) == pytest.approx(12.0 / (ESR + 3.0), rel=1e-9)


def test_nearest_pair_is_used_without_a_bracket():
    points = [(0.5, 40.0), (0.8, limiting(0.8, 12.0)), (0.9, limiting(0.9, 12.0))]
    assert steady_amplitude(points) == pytest.approx(12.0 / (ESR + 3.0), rel=1e-9)


def test_flat_resistance_has_no_crossing():
    assert steady_amplitude([(0.8, -3.0), (1.2, -3.0)]) is None
    assert steady_amplitude([(0.8, 7.0), (1.2, 9.0)]) is None


@pytest.mark.parametrize("points", [[(0.8, 9.0)], [(0.0, 9.0), (0.8, 7.0)], []])
def test_too_few_points_fail(points):
    with pytest.raises(MeasurementError):
        steady_amplitude(points)


AMPLITUDES = {4: 0.70, 5: 0.86, 6: 1.00, 7: 1.13, 8: 1.25, 9: 1.36}


def test_codes_in_use_take_one_code_either_side():
    assert codes_in_use(AMPLITUDES, 0.80, 1.20) == [4, 5, 6, 7, 8]


def test_no_code_fails():
    with pytest.raises(MeasurementError):
        codes_in_use({}, 0.80, 1.20)


@pytest.mark.parametrize("amplitudes, worst", [
    ({4: 0.70, 5: 0.86, 6: 0.95}, 4),
    ({4: 0.80, 5: 0.86, 6: 1.10}, 5),
])
def test_largest_ratio_in_both_orders(amplitudes, worst):
    ratio, lower = largest_ratio(amplitudes, sorted(amplitudes))
    assert lower == worst
    assert ratio == pytest.approx(amplitudes[worst + 1] / amplitudes[worst])


def test_dead_lower_code_is_an_infinite_step():
    ratio, lower = largest_ratio({0: 0.0, 1: 0.9}, [0, 1])
    assert ratio == float("inf") and lower == 0


def test_codes_without_neighbours_fail():
    with pytest.raises(MeasurementError):
        largest_ratio({4: 0.7, 6: 1.0}, [4, 6])


class FakeCore:
    """Oscillator group whose Rneg is 12 * code / amplitude - 60 ohm, a steep limiting core."""

    def __init__(self, gain=0.97):
        self.runs = 0
        self.gain = gain

    def __call__(self, env, code, kick):
        self.runs += 1
        amplitude = self.gain * kick / (2 * 3.141592653589793 * FREQUENCY * FIRST_LOAD)
        return amplitude, 12.0 * code / amplitude - 60.0


def test_core_finds_each_code_in_few_runs(monkeypatch):
    fake = FakeCore()
    monkeypatch.setattr(amplitude_bench, "large_signal", fake)
    core = amplitude_bench.Core(env=None)
    guess = 0.8
    for code in (5, 6, 7):
        found = core.steady(code, guess)
        assert found == pytest.approx(12.0 * code / (ESR + 60.0), rel=2e-3)
        guess = found * 1.1
    assert fake.runs <= 6


def test_lowest_sustaining_code(monkeypatch):
    monkeypatch.setattr(amplitude_bench, "large_signal", FakeCore())
    core = amplitude_bench.Core(env=None)
    # code 5 reaches 0.82 V, code 4 does not reach 0.80 V
    assert core.lowest_sustaining(0.80) == 5
