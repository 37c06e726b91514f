from pathlib import Path

import pytest

from scripts.bandgap_loop import FIGURES, check_loop, read_figures
from scripts.edges import MeasurementError

LOG = (Path(__file__).parent / "cases" / "bandgap_loop.log").read_text()


def test_figures_from_the_log():
    figures = read_figures(LOG, FIGURES)
    assert figures["phase_margin_deg"] == pytest.approx(73.72)
    assert figures["unity_hz"] == pytest.approx(1.1576e6)
    assert figures["loop_gain_db"] == pytest.approx(74.21)
    check_loop(figures)


def test_missing_figure_fails():
    with pytest.raises(MeasurementError, match="phase_margin_deg"):
        read_figures(LOG.replace("phase_margin_deg", "margin"), FIGURES)


def test_garbled_figure_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        read_figures(LOG.replace("phase_margin_deg = 73.72", "phase_margin_deg = n/a"), FIGURES)


def test_positive_feedback_is_refused():
    figures = read_figures(LOG, FIGURES)
    figures["low_phase_deg"] = 178.0
    with pytest.raises(MeasurementError, match="not negative feedback"):
        check_loop(figures)


@pytest.mark.parametrize("name, value", [("loop_gain_db", 12.0), ("replica_apart_mv", 40.0)])
def test_weak_or_misplaced_loop_is_refused(name, value):
    figures = read_figures(LOG, FIGURES)
    figures[name] = value
    with pytest.raises(MeasurementError):
        check_loop(figures)
