from pathlib import Path

import pytest

from scripts.edges import MeasurementError
from scripts.rawfile import SpiceOutputError
from scripts import search_bench
from scripts.clock_bench import FIRST_LOAD, FREQUENCY
from scripts.search_bench import CASES, codes_in_use, largest_ratio, parse_search, table_text

LOG = (Path(__file__).parent / "cases" / "search_log.txt").read_text()
LEVELS = {"trip": 0.941, "release": 0.86, "over": 1.173, "over_release": 1.15}


def points():
    return {code: [(1.2, 8.0 + code), (0.4, 30.0 + code)] for code in range(16)}


def test_table_sorts_points_and_keeps_levels_in_order():
    lines = table_text(LEVELS, points()).splitlines()
    assert lines[0].split() == ["0.94100", "0.86000", "1.17300", "1.15000"]
    assert len(lines) == 17
    assert lines[4].split() == ["2", "0.40000", "33.0000", "1.20000", "11.0000"]


def test_table_with_a_missing_code_fails():
    partial = points()
    del partial[9]
    with pytest.raises(MeasurementError):
        table_text(LEVELS, partial)


def test_table_with_one_point_or_a_repeated_amplitude_fails():
    short = points()
    short[3] = [(0.8, 12.0)]
    with pytest.raises(MeasurementError):
        table_text(LEVELS, short)
    repeated = points()
    repeated[3] = [(0.8, 12.0), (0.8, 11.0)]
    with pytest.raises(MeasurementError):
        table_text(LEVELS, repeated)


def test_known_log():
    result = parse_search(LOG)
    assert result["failures"] == 1
    assert result["final_code"] == 7
    assert result["final_amplitude_v"] == pytest.approx(0.9859)
    assert result["cases"]["bias_doubled"] == (4, pytest.approx(1.1232))
    assert result["cases"]["bias_restored_again"] == (9, pytest.approx(1.269))
    assert result["messages"] == ["bias_restored_again: code 9, 8 expected"]
    assert result["steady"][15] == pytest.approx(2.1148)
    assert set(result["cases"]) == set(CASES)


def test_missing_count_case_or_steady_line_fails():
    for dropped in ("failures = 1", "case weak:", "steady code 12 ="):
        text = "\n".join(line for line in LOG.splitlines() if not line.startswith(dropped))
        with pytest.raises(SpiceOutputError):
            parse_search(text)


def test_more_failing_checks_than_the_count_fails():
    with pytest.raises(SpiceOutputError):
        parse_search(LOG.replace("failures = 1", "failures = 0"))


def test_garbled_log_fails():
    with pytest.raises(SpiceOutputError):
        parse_search("Segmentation fault\n")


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


def test_core_aims_each_run_at_its_amplitude(monkeypatch):
    """An oscillator group that reaches 0.9 of the kick's aim: the kick learns the gain."""
    def fake(env, code, kick):
        amplitude = 0.9 * kick / (2 * 3.141592653589793 * FREQUENCY * FIRST_LOAD)
        return amplitude, 10.0 * code / amplitude - 20.0

    monkeypatch.setattr(search_bench, "large_signal", fake)
    core = search_bench.Core(env=None)
    core.resistance(15, 0.8)
    core.resistance(7, 1.25)
    assert core.points[15] == [(pytest.approx(0.72), pytest.approx(150 / 0.72 - 20))]
    assert core.points[7] == [(pytest.approx(1.25), pytest.approx(70 / 1.25 - 20))]


def test_core_without_amplitude_fails(monkeypatch):
    monkeypatch.setattr(search_bench, "large_signal", lambda env, code, kick: (0.0, 5.0))
    with pytest.raises(MeasurementError):
        search_bench.Core(env=None).resistance(3, 0.8)


def test_steady_estimate_between_points_in_both_orders():
    # Rneg = 12 / A - 3 crosses 8.4 ohm at 12 / 11.4
    points = [(0.8, 12 / 0.8 - 3), (1.25, 12 / 1.25 - 3), (0.4, 12 / 0.4 - 3)]
    assert search_bench.estimated_steady(points) == pytest.approx(12 / 11.4, rel=1e-9)
    assert search_bench.estimated_steady(points[::-1]) == pytest.approx(12 / 11.4, rel=1e-9)


def test_crossing_above_the_points_follows_the_two_largest():
    points = [(0.4, 12 / 0.4 - 3), (0.8, 12 / 0.8 - 3), (1.0, 12 / 1.0 - 3)]
    assert search_bench.estimated_steady(points) == pytest.approx(12 / 11.4, rel=1e-9)


def test_rneg_under_the_esr_gives_no_estimate():
    assert search_bench.estimated_steady([(0.4, 5.0), (1.25, -10.0)]) is None


def test_refinement_runs_only_codes_near_the_window(monkeypatch):
    def fake(env, code, kick):
        amplitude = kick / (2 * 3.141592653589793 * FREQUENCY * FIRST_LOAD)
        return amplitude, 1.5 * code / amplitude - 3.0

    monkeypatch.setattr(search_bench, "large_signal", fake)
    core = search_bench.Core(env=None)
    for target in search_bench.AMPLITUDES:
        for code in search_bench.CODES:
            core.resistance(code, target)
    search_bench.refine(core, 0.6, 1.4)
    refined = [code for code in search_bench.CODES if len(core.points[code]) == 5]
    # steady amplitude 1.5 code / 11.4: codes 5 to 10 lie in 0.6 to 1.4 V, and code 6 (0.789 V)
    # lies within 1.5% of the 0.8 V point already run
    assert refined == [5, 7, 8, 9, 10]
