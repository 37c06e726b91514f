import shutil
from pathlib import Path

import numpy as np
import pytest

from scripts.datasheet_plots import line_levels, read_table, worst_sample
from scripts.edges import MeasurementError
from scripts.rawfile import SpiceOutputError
from scripts.spur_bench import PERIOD


def entries(values):
    rows = [{"row": "spur", "where": f"tt sample {index + 1}", "value": str(value)}
            for index, value in enumerate(values)]
    return rows + [{"row": "edges", "where": "tt", "value": "8.0"}]


@pytest.mark.parametrize("values, sample", [([21.0, 17.9, 23.7], 2), ([17.9, 21.0, 23.7][::-1], 3)])
def test_worst_sample_in_both_orders(values, sample):
    assert worst_sample(entries(values)) == (sample, 17.9)


def test_no_samples_or_a_garbled_value_fails():
    with pytest.raises(MeasurementError):
        worst_sample(entries([])[:-1] + [{"row": "spur", "where": "tt", "value": "20"}])
    with pytest.raises(MeasurementError):
        worst_sample(entries(["n/a"]))


def test_even_train_has_only_its_carrier():
    slot = PERIOD / 8
    rising = np.arange(-8, 24) * slot + 0.3 * slot
    harmonics, levels = line_levels(rising, rising + slot / 2)
    assert levels[harmonics.index(8)] == pytest.approx(0.0, abs=1e-9)
    assert max(level for harmonic, level in zip(harmonics, levels) if harmonic != 8) < -100


def test_table_from_a_search_run(tmp_path):
    shutil.copy(Path(__file__).parent / "cases" / "search_log.txt", tmp_path / "search.log")
    rows = ["0.94 0.86 1.17 1.09"] + [f"2 0.4 {30 + code} 1.2 {code - 10}" for code in range(16)]
    (tmp_path / "rneg.txt").write_text("\n".join(rows) + "\n")
    amplitudes, points = read_table(tmp_path)
    assert amplitudes[7] == pytest.approx(0.9869)
    assert points[3] == [(0.4, 33.0), (1.2, -7.0)]


def test_incomplete_table_fails(tmp_path):
    (tmp_path / "search.log").write_text("steady code 0 = 0.0\n")
    (tmp_path / "rneg.txt").write_text("0.94 0.86 1.17 1.09\n")
    with pytest.raises(SpiceOutputError):
        read_table(tmp_path)
