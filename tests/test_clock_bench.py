import numpy as np
import pytest

from scripts import block_supply, clock_bench, settle
from scripts.clock_bench import arm_resistance
from scripts.edges import MeasurementError
from scripts.rawfile import unique_time

PERIOD = 20.04e-9


def arm(resistance, reactance=-800.0, current=1e-3, cycles=6):
    time = np.arange(0, cycles * PERIOD, 5e-12)
    phase = 2 * np.pi * time / PERIOD
    flowing = current * np.sin(phase)
    # pins' voltage across the arm: a real part that feeds it and a large reactive part
    differential = resistance * flowing + reactance * current * np.cos(phase)
    return time, differential, flowing


@pytest.mark.parametrize("resistance", [8.4, 21.0])
def test_known_resistance(resistance):
    amplitude, found = arm_resistance(*arm(resistance))
    assert found == pytest.approx(resistance, rel=0.01)
    assert amplitude == pytest.approx(np.hypot(resistance, 800.0) * 1e-3, rel=0.01)


def test_lossy_core_reads_negative():
    _, found = arm_resistance(*arm(-5.0))
    assert found == pytest.approx(-5.0, rel=0.02)


def test_reactive_part_does_not_leak_in():
    _, small = arm_resistance(*arm(8.4, reactance=-400.0))
    _, large = arm_resistance(*arm(8.4, reactance=-1600.0))
    assert small == pytest.approx(large, rel=0.01)


def test_still_arm_fails():
    time, differential, _ = arm(8.4)
    with pytest.raises(MeasurementError):
        arm_resistance(time, differential, np.zeros(time.size))


def test_repeated_time_points_are_dropped():
    time, keep = unique_time(np.array([0.0, 1.0, 1.0, 2.0]))
    assert list(time) == [0.0, 1.0, 2.0]
    assert list(keep) == [True, True, False, True]


def asleep(delay=0.37 * PERIOD, periods=3.5, end=50 * PERIOD):
    """Settling run of the whole circuit: pins crossing zero at whole periods plus delay.

    The motional current leads the pins by a quarter period, the supply draws 1.2 mA
    with a ripple, and the node clock reads the time in crystal periods.
    """
    time = np.linspace(end - periods * PERIOD, end, int(periods * 400) + 1)
    phase = 2 * np.pi * (time - delay) / PERIOD
    data = {"time": time, "v(xtal_p)": 1.0 + 0.4 * np.sin(phase),
            "v(xtal_n)": 1.0 - 0.4 * np.sin(phase), "v(clock)": time / PERIOD,
            "i(lmotional)": 1e-3 * np.cos(phase),
            "i(vsupply)": -(1.2e-3 + 0.3e-3 * np.sin(phase + 1.0)),
            "v(vdd)": np.full(time.size, 1.8), "v(xarm)": np.sin(phase),
            "v(gm2_drive)": np.full(time.size, 1.8), "v(gm2)": np.full(time.size, 1.8),
            "v(enable_drive)": np.zeros(time.size)}
    for index, name in enumerate(settle.limiter_gates("xdut.xclock.")):
        data[f"v({name})"] = 0.9 + index * 1e-6 * (time - end) / PERIOD
    return data


def test_running_state_at_the_last_crossing():
    state, current, drift = clock_bench.running_state(asleep())
    assert state["clock"] == pytest.approx(49.37, abs=1e-5)
    assert current == pytest.approx(1e-3, rel=1e-4)
    assert drift == pytest.approx(15e-6, rel=1e-6)
    assert "gm2" in state
    assert not set(state) & {"vdd", "xarm", "gm2_drive", "enable_drive"}


def test_sleep_current_over_whole_periods():
    # the ripple would move a mean over the 3.5 saved periods by about 2%
    assert clock_bench.sleep_current(asleep()) == pytest.approx(1.2e-3, rel=1e-4)
    assert clock_bench.sleep_current(asleep(delay=0.81 * PERIOD)) == pytest.approx(1.2e-3,
                                                                                 rel=1e-4)


def test_sleep_current_needs_the_supply():
    data = asleep()
    del data["i(vsupply)"]
    with pytest.raises(MeasurementError):
        clock_bench.sleep_current(data)


class Bench:
    vdd = 1.8

    def preamble(self, title):
        return title + "\n"


def test_metered_deck_uses_the_copy():
    metered = block_supply.MeteredTop("eurythm_metered", ".subckt eurythm_metered\n.ends\n", {})
    deck = clock_bench.whole_deck(Bench(), 9, 1e-3, 1e-6, 0, "all", "clock.raw", metered=metered)
    assert ".subckt eurythm_metered" in deck
    assert "clk_out vdd 0 eurythm_metered\n" in deck
    plain = clock_bench.whole_deck(Bench(), 9, 1e-3, 1e-6, 0, "all", "clock.raw")
    assert "clk_out vdd 0 eurythm\n" in plain and "metered" not in plain
