"""Detector trip, release and over levels from a slow amplitude ramp at the pins."""

import numpy as np

from scripts import edges
from scripts.rawfile import read_raw, unique_time

FREQUENCY = 49.9e6
RAMP_LOW = 0.6            # volts peak differential
RAMP_HIGH = 1.45
RAMP_RATE = 0.35e6        # volts per second, slow enough for the hold capacitors
SETTLE = 0.2e-6
HOLD = 0.1e-6

PINS = """
* PINS
* xo_core at code 15 holds the pins' own common mode, and a floating sine of peak env rides on it.
xcore xtal_p xtal_n vdd vdd vdd vdd nbias vdd 0 xo_core
cpin_p xtal_p 0 8p
cpin_n xtal_n 0 8p
bpin_p xtal_p mid v = v(env) / 2 * sin(2 * pi * {frequency} * time)
bpin_n mid xtal_n v = v(env) / 2 * sin(2 * pi * {frequency} * time)
venv env 0 pwl({ramp})
"""


def ramp_points():
    """Corner times and amplitudes of the ramp: settle, rise, hold at the top, fall."""
    climb = (RAMP_HIGH - RAMP_LOW) / RAMP_RATE
    top = SETTLE + climb
    return [(0.0, RAMP_LOW), (SETTLE, RAMP_LOW), (top, RAMP_HIGH),
            (top + HOLD, RAMP_HIGH), (top + HOLD + climb, RAMP_LOW)]


def ramp_deck(env):
    points = ramp_points()
    ramp = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    # Without KLU: with it, the operating point of this deck failed at ff_cold and fell back
    # to a transient one, which can leave the comparators' latches anywhere.
    return "\n".join([
        env.preamble("detector levels on an amplitude ramp", options="reltol=1e-4"),
        "vsupply vdd 0 {vdd}",
        "xbias vdd 0 nbias pbias bias",
        "xdetector xtal_p xtal_n trip over nbias pbias vdd 0 detector",
        "ctrip trip 0 5f",
        "cover over 0 5f",
        PINS.format(frequency=FREQUENCY, ramp=ramp),
        f".tran 0.1n {points[-1][0]:.6g} 0 0.1n",
        ".control",
        "set filetype=ascii",
        "run",
        "write levels.raw v(env) v(trip) v(over)",
        ".endc",
        ".end",
    ])


def levels_from_trace(time, amplitude, trip, over, vdd, top):
    """Amplitudes at the first rise of trip and over, and at their falls after the top.

    Both outputs must be low while the ramp sits at its lowest amplitude, and
    over must fall again on the way down, so a stuck detector does not read as
    a level.
    """
    time = np.asarray(time, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    half, band = 0.5 * vdd, 0.1 * vdd
    start = time < SETTLE
    if not start.any():
        raise edges.MeasurementError("the trace does not cover the ramp's settling time")

    found = {}
    for name, trace in (("trip", trip), ("over", over)):
        trace = np.asarray(trace, dtype=float)
        if trace[start][-1] > half:
            raise edges.MeasurementError(f"{name} is already asserted at {amplitude[0]:.3f} V")
        rising, falling = edges.crossings(time, trace, half, band)
        if rising.size == 0:
            raise edges.MeasurementError(f"{name} never asserts on the ramp")
        falling = falling[falling > top]
        if falling.size == 0:
            raise edges.MeasurementError(f"{name} never releases on the way down")
        found[name] = (float(np.interp(rising[0], time, amplitude)),
                       float(np.interp(falling[0], time, amplitude)))
    return {"trip": found["trip"][0], "release": found["trip"][1], "over": found["over"][0],
            "over_release": found["over"][1]}


def detector_levels(env):
    """{"trip", "release", "over", "over_release"} in volts peak differential at env's corner."""
    env.run("levels", ramp_deck(env))
    data = read_raw(env.folder / "levels.raw")
    time, keep = unique_time(data["time"])
    top = ramp_points()[3][0]
    return levels_from_trace(time, data["v(env)"][keep], data["v(trip)"][keep],
                             data["v(over)"][keep], env.vdd, top)
