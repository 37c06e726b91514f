import numpy as np
import pytest

from scripts import settle
from scripts.edges import MeasurementError

PERIOD = 1 / 49.9e6
END = 20 * PERIOD
PREFIX = "xclock."
GATES = settle.limiter_gates(PREFIX)


def settling_run(periods=3.5, end=END, slopes=None, prefix=PREFIX, delay=0.0):
    """Traces of a settling run: pins at 0.8 V peak differential, gates on ramps of given slope.

    The pins' rising zero crossings fall at whole periods plus delay, and the node
    clock reads the time in crystal periods, so its state tells the moment taken.
    """
    time = np.linspace(end - periods * PERIOD, end, int(periods * 400) + 1)
    swing = 0.4 * np.sin(2 * np.pi * (time - delay) / PERIOD)
    slopes = np.arange(16) * 1e-6 / PERIOD if slopes is None else slopes
    data = {"time": time, "v(xtal_p)": 1.0 + swing, "v(xtal_n)": 1.0 - swing,
            "v(source_p)": 1.0 + swing, "v(vdd)": np.full(time.size, 1.8),
            "v(clock)": time / PERIOD,
            f"v(m.{prefix}xlimiter0.xn1.msky130_fd_pr__nfet_01v8_lvt#body)": np.zeros(time.size),
            "i(vsupply)": np.full(time.size, -2e-3)}
    for name, slope in zip(settle.limiter_gates(prefix), slopes):
        data[f"v({name})"] = 0.9 + slope * (time - end)
    return data


def test_limiter_gates_below_the_prefix():
    gates = settle.limiter_gates("xdut.xclock.")
    assert len(set(gates)) == 16
    assert gates == ["xdut.xclock." + name for name in settle.limiter_gates("")]
    assert all(name.startswith("xdut.xclock.xlimiter") for name in gates)


def test_known_state_and_drift():
    moment = END - 0.3 * PERIOD
    state, drift = settle.settled_state(settling_run(), moment, {"vdd", "source_p"}, PREFIX)
    # a ramp moves its cycle mean by slope times one period
    assert drift == pytest.approx(15e-6, rel=1e-6)
    assert state["clock"] == pytest.approx(moment / PERIOD, abs=1e-9)
    assert state[GATES[15]] == pytest.approx(0.9 - 15e-6 * 0.3, abs=1e-12)
    assert state["xtal_p"] == pytest.approx(1.0 + 0.4 * np.sin(-0.6 * np.pi), abs=1e-5)
    assert "vdd" not in state and "source_p" not in state
    assert not any("#" in name for name in state)
    assert not any(name.startswith("i(") for name in state)


def test_state_at_the_last_point():
    data = settling_run()
    state, _ = settle.settled_state(data, data["time"][-1], set(), PREFIX)
    assert state["clock"] == pytest.approx(20.0, abs=1e-9)
    assert state[GATES[9]] == pytest.approx(0.9, abs=1e-12)
    assert state["vdd"] == pytest.approx(1.8)


def test_largest_drift_either_sign_and_order():
    slopes = np.full(16, 2e-6 / PERIOD)
    slopes[3], slopes[12] = -7e-6 / PERIOD, 4e-6 / PERIOD
    _, drift = settle.settled_state(settling_run(slopes=slopes), END, set(), PREFIX)
    assert drift == pytest.approx(7e-6, rel=1e-6)
    slopes[3], slopes[12] = 4e-6 / PERIOD, -7e-6 / PERIOD
    _, drift = settle.settled_state(settling_run(slopes=slopes), END, set(), PREFIX)
    assert drift == pytest.approx(7e-6, rel=1e-6)


def test_missing_gate_fails():
    data = settling_run()
    del data[f"v({GATES[7]})"]
    with pytest.raises(MeasurementError):
        settle.settled_state(data, END, set(), PREFIX)
    with pytest.raises(MeasurementError):
        settle.settled_state(settling_run(), END, set(), "xdut.xclock.")


@pytest.mark.parametrize("periods", [2.2, 1.5])
def test_too_few_crossings_fail(periods):
    # 2.2 periods hold two rising crossings, one period to compare; 1.5 hold one
    with pytest.raises(MeasurementError):
        settle.settled_state(settling_run(periods=periods), END, set(), PREFIX)


def test_garbled_run_fails():
    data = settling_run()
    data[f"v({GATES[4]})"][300] = np.nan
    with pytest.raises(MeasurementError):
        settle.settled_state(data, END, set(), PREFIX)

    data = settling_run()
    data["v(clock)"] = data["v(clock)"][:-5]
    with pytest.raises(MeasurementError):
        settle.settled_state(data, END, set(), PREFIX)

    data = settling_run()
    data["time"] = data["time"][::-1].copy()
    with pytest.raises(MeasurementError):
        settle.settled_state(data, END, set(), PREFIX)

    data = settling_run()
    del data["time"]
    with pytest.raises(MeasurementError):
        settle.settled_state(data, END, set(), PREFIX)

    data = settling_run()
    del data["v(xtal_n)"]
    with pytest.raises(MeasurementError):
        settle.settled_state(data, END, set(), PREFIX)


def test_moment_outside_the_run_fails():
    with pytest.raises(MeasurementError):
        settle.settled_state(settling_run(), END + PERIOD / 4, set(), PREFIX)


def test_crossings_of_the_pins():
    time, keep, reference = settle.crystal_crossings(settling_run(delay=0.37 * PERIOD))
    assert keep.all() and time.size == 1401
    assert reference / PERIOD == pytest.approx([17.37, 18.37, 19.37], abs=1e-5)


def test_initial_conditions_in_name_order():
    lines = settle.initial_conditions({"xclock.xlimiter0.g": 0.912345678, "en": 0.0})
    assert lines.splitlines() == [".ic v(en)=0", ".ic v(xclock.xlimiter0.g)=0.912345678"]


def test_loop_start_holds_every_pair_at_half_the_supply():
    lines = settle.loop_start("xclock.", 1.62).splitlines()
    assert len(lines) == 32
    assert ".ic v(xclock.xlimiter0.fa)=0.81" in lines
    assert ".ic v(xclock.xlimiter7.eb)=0.81" in lines
    assert all(line.endswith("=0.81") for line in lines)


def test_loop_start_for_one_pair():
    assert settle.loop_start("", 1.8, pairs=1).splitlines() == [
        ".ic v(xlimiter0.fa)=0.9", ".ic v(xlimiter0.fb)=0.9",
        ".ic v(xlimiter0.ea)=0.9", ".ic v(xlimiter0.eb)=0.9"]
