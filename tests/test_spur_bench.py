import math
import shutil

import numpy as np
import pytest

from scripts import settle, spectrum, spur_bench
from scripts.edges import MeasurementError
from scripts.rawfile import SpiceOutputError, read_raw

PERIOD = spur_bench.PERIOD
SETTLE = spur_bench.SETTLE
SLOT = PERIOD / 16


class Bench:
    vdd = 1.8

    def preamble(self, title):
        return title + "\n"


def settling_run(end=SETTLE):
    """Traces of a settling run: pins at the release amplitude, gate k on a ramp of k uV a period."""
    time = np.linspace(end - 3.5 * PERIOD, end, 1401)
    swing = 0.4 * np.sin(2 * np.pi * time / PERIOD)
    data = {"time": time, "v(xtal_p)": 1.0 + swing, "v(xtal_n)": 1.0 - swing,
            "v(source_p)": 1.0 + swing, "v(vdd)": np.full(time.size, 1.8),
            "v(en)": time / PERIOD}
    for index, name in enumerate(settle.limiter_gates("xclock.")):
        data[f"v({name})"] = 0.9 + index * 1e-6 * (time - end) / PERIOD
    return data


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


def test_settled_state_at_the_end_of_the_run():
    state, drift = spur_bench.settled_state(settling_run())
    assert drift == pytest.approx(15e-6, rel=1e-6)
    assert state["en"] == pytest.approx(SETTLE / PERIOD, abs=1e-9)
    assert state[settle.limiter_gates("xclock.")[15]] == pytest.approx(0.9, abs=1e-12)
    assert not set(state) & spur_bench.DRIVEN


def test_settled_state_refuses_a_run_cut_short():
    with pytest.raises(MeasurementError):
        spur_bench.settled_state(settling_run(end=SETTLE - PERIOD / 4))


def test_awake_deck_starts_from_the_settled_state():
    deck = spur_bench.awake_deck(Bench(), {"xclock.xlimiter0.g": 0.912345678, "en": 0.0})
    assert ".ic v(xclock.xlimiter0.g)=0.912345678" in deck
    assert ".ic v(en)=0" in deck
    assert "pwl(0 0 100p 1.8)" in deck
    assert f"sin({spur_bench.PIN_COMMON} {spur_bench.AMPLITUDE / 2} " in deck
    stop = float(deck.split(".tran 50p ")[1].split()[0])
    assert stop == pytest.approx(spur_bench.AWAKE + 1.125 * PERIOD, rel=1e-9)
    assert f".tran 50p {stop!r} 0 {spur_bench.STEP_LIMIT}" in deck


def test_settle_deck_stops_at_the_wake():
    deck = spur_bench.settle_deck(Bench())
    assert f".tran 50p {SETTLE!r} " in deck
    assert "venable enable_drive 0 0" in deck
    conditions = [line for line in deck.splitlines() if line.startswith(".ic")]
    assert conditions == settle.loop_start("xclock.", 1.8).splitlines()


def test_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(SpiceOutputError):
        spur_bench.measure(tmp_path, 1.8, 1e-5)
    (tmp_path / "spur_settle.raw").write_text("Title: clock path asleep\nNo. Points: 3\n")
    with pytest.raises(SpiceOutputError):
        read_raw(tmp_path / "spur_settle.raw")


def limiter_traces(rise, spans=None, periods=3, vdd=1.8):
    """Limiter outputs with 20 ps ramps, l[k] rising at rise[k] and every spans[k] after."""
    time = np.arange(0.0, periods * PERIOD, 0.5e-12)
    spans = np.full(16, PERIOD) if spans is None else spans
    traces = {}
    for name, first, span in zip(spur_bench.PHASES, rise, spans):
        corners, levels = [0.0], [0.0]
        for index in range(-1, periods + 1):
            up = first + index * span
            for middle, before, after in ((up, 0.0, vdd), (up + span / 2, vdd, 0.0)):
                corners += [middle - 10e-12, middle + 10e-12]
                levels += [before, after]
        order = np.argsort(corners)
        traces[name] = np.interp(time, np.array(corners)[order], np.array(levels)[order])
    return time, traces


def test_phase_edges_near_the_window_start():
    # l6 still slowing after the wake: it rises just before start and next just after a period
    start = PERIOD + 0.2e-9
    rise = np.array([start + 0.1e-9 + index * SLOT for index in range(16)])
    rise[6] = start - 0.4e-12
    rise[3] = start + 0.4e-12
    spans = np.full(16, PERIOD)
    spans[6] += 1e-12
    time, traces = limiter_traces(rise, spans)
    found_rise, found_fall = spur_bench.phase_edges(time, traces, 1.8, start)
    assert found_rise[6] == pytest.approx(PERIOD - 0.4e-12, abs=0.05e-12)
    assert found_rise[3] == pytest.approx(0.4e-12, abs=0.05e-12)
    assert found_fall[6] == pytest.approx(PERIOD / 2 + 0.1e-12, abs=0.05e-12)
    assert found_rise[9] == pytest.approx(0.1e-9 + 9 * SLOT, abs=0.05e-12)


def test_phase_edges_missing_edge_fails():
    start = PERIOD + 0.2e-9
    time, traces = limiter_traces([start + index * SLOT for index in range(16)])
    traces["xclock.l11"] = np.full(time.size, 1.8)
    with pytest.raises(MeasurementError):
        spur_bench.phase_edges(time, traces, 1.8, start)
