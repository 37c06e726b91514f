import numpy as np
import pytest

from scripts import enable_bench
from scripts.edges import MeasurementError
from scripts.rawfile import SpiceOutputError

VDD = 1.8
PERIOD = 2.5e-9
CYCLE = 12.125 * PERIOD
HIGH = 6 * PERIOD
STEP = 5e-12
EDGE = 20e-12


def square(time, starts, widths):
    """Pulses of VDD with EDGE-long linear edges, each starting at its start."""
    value = np.zeros(time.size)
    for start, width in zip(starts, widths):
        up = np.clip((time - start) / EDGE, 0, 1)
        down = np.clip((time - start - width) / EDGE, 0, 1)
        value += VDD * (up - down)
    return value


def run(first=None, last=None, duty=0.5, delay=1.2e-9, pulses=5, cycles=8, stuck=None):
    """En raised cycles times; after each rise, pulses output periods from delay on.

    first and last set the high time of the first and last pulse of cycle 3, in
    output periods. stuck holds that cycle's last pulse high until 1 ns before the
    next enable.
    """
    time = np.arange(0, cycles * CYCLE + 10e-9, STEP)
    rises = 2e-9 + CYCLE * np.arange(cycles)
    enable = square(time, rises, [HIGH] * cycles)
    starts, widths = [], []
    for index, rise in enumerate(rises):
        for pulse in range(pulses):
            width = duty * PERIOD
            if index == 3 and pulse == 0 and first is not None:
                width = first * PERIOD
            if index == 3 and pulse == pulses - 1:
                if stuck:
                    width = CYCLE - delay - pulse * PERIOD - 1e-9
                elif last is not None:
                    width = last * PERIOD
            starts.append(rise + delay + pulse * PERIOD)
            widths.append(width)
    return time, square(time, starts, widths), enable


def test_whole_pulses():
    result = enable_bench.figures(*run(), VDD)
    assert len(result["enable_duty_pct"]) == 8 * 4
    assert result["enable_duty_pct"] == pytest.approx([50.0] * 32, abs=0.2)
    assert result["disable_pulse_pct"] == pytest.approx([50.0] * 8, abs=0.2)
    assert result["first_edge_ns"] == pytest.approx([1.2] * 8, abs=0.01)
    # the last pulse ends 1.2 + 4 * 2.5 + 1.25 ns after en rises, 15 ns before en falls
    assert result["last_edge_ns"] == pytest.approx([-2.55] * 8, abs=0.01)
    assert result["period_ns"] == pytest.approx(2.5, abs=0.005)
    assert result["runts"] == 0


def test_duty_keeps_its_sense():
    result = enable_bench.figures(*run(duty=0.4), VDD)
    assert result["enable_duty_pct"] == pytest.approx([40.0] * 32, abs=0.2)
    assert result["disable_pulse_pct"][0] == pytest.approx(40.0, abs=0.2)


@pytest.mark.parametrize("first", [0.2, 0.7])
def test_first_pulse_of_one_enable(first):
    duties = enable_bench.figures(*run(first=first), VDD)["enable_duty_pct"]
    assert duties[12] == pytest.approx(100 * first, abs=0.2)
    assert duties[:12] + duties[13:] == pytest.approx([50.0] * 31, abs=0.2)


@pytest.mark.parametrize("last", [0.1, 0.8])
def test_last_pulse_of_one_disable(last):
    result = enable_bench.figures(*run(last=last), VDD)
    assert result["disable_pulse_pct"][3] == pytest.approx(100 * last, abs=0.2)
    assert result["disable_pulse_pct"][2] == pytest.approx(50.0, abs=0.2)
    assert result["last_edge_ns"][3] == pytest.approx(-2.55 + 2.5 * (last - 0.5), abs=0.01)


def test_output_left_high_until_the_next_enable_reads_long():
    result = enable_bench.figures(*run(stuck=True), VDD)
    assert result["disable_pulse_pct"][3] > 200


def test_delay_follows_the_output():
    result = enable_bench.figures(*run(delay=2.0e-9), VDD)
    assert result["first_edge_ns"] == pytest.approx([2.0] * 8, abs=0.01)


def test_wrong_number_of_enables_fails():
    with pytest.raises(MeasurementError):
        enable_bench.figures(*run(cycles=7), VDD)


def test_enable_that_never_falls_fails():
    time, clock, enable = run()
    enable[time > 3 * CYCLE] = VDD
    with pytest.raises(MeasurementError):
        enable_bench.figures(time, clock, enable, VDD)


def test_output_before_enable_fails():
    time, clock, enable = run()
    clock += square(time, [0.5e-9], [0.5e-9])
    with pytest.raises(MeasurementError):
        enable_bench.figures(time, clock, enable, VDD)


def test_silent_output_fails():
    time, _, enable = run()
    with pytest.raises(MeasurementError):
        enable_bench.figures(time, np.zeros(time.size), enable, VDD)


def test_missing_raw_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(SpiceOutputError):
        enable_bench.main()


def test_raw_without_enable_fails(tmp_path, monkeypatch):
    time, clock, _ = run(cycles=1)
    lines = ["Title: enable", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: 2", f"No. Points: {time.size}", "Variables:",
             "\t0\ttime\ttime", "\t1\tv(clk_out)\tvoltage", "Values:"]
    for index, (moment, value) in enumerate(zip(time, clock)):
        lines += [f"{index}\t{moment:.9e}", f"\t{value:.6e}"]
    (tmp_path / "enable.raw").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(MeasurementError):
        enable_bench.main()
