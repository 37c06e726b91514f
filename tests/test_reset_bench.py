from pathlib import Path

import pytest

from scripts.reset_bench import BenchError, read_unknowns

LOG = (Path(__file__).parent / "cases" / "reset_bench.log").read_text()


def test_counts_of_each_phase():
    counts = read_unknowns(LOG)
    assert counts == {"unknowns_in_reset": 1, "unknowns_after_release": 3}


def test_missing_phase_fails():
    with pytest.raises(BenchError, match="unknowns_after_release"):
        read_unknowns(LOG.replace("unknowns_after_release = 3\n", ""))


def test_repeated_phase_fails():
    with pytest.raises(BenchError, match="2 times"):
        read_unknowns(LOG + "unknowns_in_reset = 0\n")


@pytest.mark.parametrize("garbled", ["x", "-1", "1.5", ""])
def test_garbled_count_fails(garbled):
    with pytest.raises(BenchError, match="not a count"):
        read_unknowns(LOG.replace("unknowns_in_reset = 1", f"unknowns_in_reset = {garbled}"))


def test_empty_output_fails():
    with pytest.raises(BenchError):
        read_unknowns("")
