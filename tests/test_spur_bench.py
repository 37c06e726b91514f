import math
import shutil

import numpy as np
import pytest

from scripts import spectrum, spur_bench
from scripts.edges import MeasurementError
from scripts.rawfile import SpiceOutputError

PERIOD = spur_bench.PERIOD
SLOT = PERIOD / 16


def phases(shift=lambda index: 0.0, offset=0.3e-9):
    """Rise and fall of the sixteen limiter outputs, l[k] rising at k slots plus shift(k)."""
    rise = np.array([(offset + index * SLOT + shift(index)) % PERIOD for index in range(16)])
    fall = (rise + PERIOD / 2) % PERIOD
    return rise, fall


def test_pair_change_wraps_the_period():
    wrapped = spur_bench.pair_change(0.1e-9, PERIOD - 0.1e-9)
    assert min(wrapped, PERIOD - wrapped) == pytest.approx(0.0, abs=1e-15)
    assert spur_bench.pair_change(1.0e-9, 1.2e-9) == pytest.approx(1.1e-9, rel=1e-9)
    assert spur_bench.pair_change(1.2e-9, 1.0e-9) == pytest.approx(1.1e-9, rel=1e-9)


def test_path_delays_known():
    rise, fall = phases()
    delays = np.linspace(150e-12, 300e-12, 16)
    changes = np.array([spur_bench.pair_change(rise[k], fall[(k + 8) % 16]) for k in range(16)])
    output = (changes + delays) % PERIOD
    found = spur_bench.path_delays(rise, fall, output[::-1])
    assert found == pytest.approx(delays, abs=1e-15)


def test_path_delays_missing_or_late_edge_fails():
    rise, fall = phases()
    changes = np.array([spur_bench.pair_change(rise[k], fall[(k + 8) % 16]) for k in range(16)])
    with pytest.raises(MeasurementError):
        spur_bench.path_delays(rise, fall, (changes + 200e-12)[:15])
    late = (changes + 200e-12) % PERIOD
    late[3] = changes[3] + 1.5 * SLOT
    with pytest.raises(MeasurementError):
        spur_bench.path_delays(rise, fall, late)


needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None,
                                  reason="Icarus Verilog is not installed")


@needs_icarus
def test_model_builds_an_even_train(tmp_path):
    rise, fall = phases()
    rising, falling = spur_bench.run_model(tmp_path, rise, fall, np.full(16, 200e-12))
    start = spur_bench.window_start(rising, PERIOD)
    assert spur_bench.edge_rms(rising, falling, start) < 1e-14
    ratio, _ = spectrum.carrier_to_spur(spectrum.lines(rising, falling, PERIOD, PERIOD))
    assert ratio > 80
    assert rising[0] == pytest.approx(0.3e-9 + 200e-12, abs=1e-15)


@needs_icarus
def test_model_two_per_period_pattern(tmp_path):
    # pair changes moved by a sin(2 theta): CSR = Tref / (8 pi a)
    amplitude = 10e-12
    shift = lambda index: amplitude * math.sin(2 * 2 * math.pi * index / 16)
    rise, fall = phases(shift)
    rising, falling = spur_bench.run_model(tmp_path, rise, fall, np.full(16, 200e-12))
    ratio, worst = spectrum.carrier_to_spur(spectrum.lines(rising, falling, PERIOD, PERIOD))
    assert ratio == pytest.approx(20 * math.log10(PERIOD / (8 * math.pi * amplitude)), abs=0.1)
    assert worst in (6, 10)


@needs_icarus
def test_model_follows_one_path_delay(tmp_path):
    rise, fall = phases()
    delays = np.full(16, 200e-12)
    delays[5] += 40e-12
    rising, falling = spur_bench.run_model(tmp_path, rise, fall, delays)
    start = spur_bench.window_start(rising, PERIOD)
    # one of sixteen edges 40 ps late: rms from the grids is 40 ps * sqrt(7/8) / sqrt(16)
    assert spur_bench.edge_rms(rising, falling, start) == pytest.approx(
        40e-12 * math.sqrt(7 / 8) / 4, rel=1e-3)


@needs_icarus
def test_model_refuses_a_short_timing_file(tmp_path):
    rise, fall = phases()
    with pytest.raises(SpiceOutputError):
        spur_bench.run_model(tmp_path, rise[:8], fall[:8], np.full(8, 200e-12))


def test_garbled_model_output_fails(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("1 2.0e-10\n0 half\n")
    with pytest.raises(SpiceOutputError):
        spur_bench.read_model_edges(path)
    path.write_text("1 2.0e-10\n")
    with pytest.raises(SpiceOutputError):
        spur_bench.read_model_edges(path)
    with pytest.raises(SpiceOutputError):
        spur_bench.read_model_edges(tmp_path / "missing.txt")
