"""Running state at the end of a settling run, handed on to the next run as .ic lines."""

import numpy as np

from scripts import edges
from scripts.rawfile import unique_time


def limiter_gates(prefix):
    """First-stage gate node of each of the sixteen limiter phases, below prefix.

    Each limiter cell holds a mate pair: phase k (k < 8) on its ga, phase k + 8 on its gb.
    """
    return [f"{prefix}xlimiter{k % 8}.{'ga' if k < 8 else 'gb'}" for k in range(16)]


def loop_start(prefix, vdd, pairs=8):
    """.ic lines that start every limiter pair's amplifier bias loop at vdd/2.

    Without a signal the amplifiers are linear inside that loop, and its operating
    point can lie tenths of a volt from where it runs, which takes microseconds to
    settle. vdd/2 is within a few tens of millivolts of the running point.
    """
    names = [f"{prefix}xlimiter{pair}.{node}" for pair in range(pairs)
             for node in ("fa", "fb", "ea", "eb")]
    return "\n".join(f".ic v({name})={vdd / 2:.9g}" for name in names)


def trace(data, name, keep):
    """One saved vector of a run on its strictly rising time, checked whole and finite."""
    if name not in data:
        raise edges.MeasurementError(f"the settling run lacks {name}")
    values = np.asarray(data[name], dtype=float)
    if values.shape != keep.shape:
        raise edges.MeasurementError(f"{name} holds {values.size} points, the time {keep.size}")
    values = values[keep]
    if not np.all(np.isfinite(values)):
        raise edges.MeasurementError(f"{name} holds a value that is not finite")
    return values


def run_time(data):
    """Strictly rising time of a run and the mask that keeps it."""
    if "time" not in data:
        raise edges.MeasurementError("the settling run has no time")
    time = np.asarray(data["time"], dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)):
        raise edges.MeasurementError("the settling run's time is not a list of finite points")
    return unique_time(time)


def crystal_crossings(data):
    """Strictly rising time of a run, its mask, and the pins' rising zero crossings."""
    time, keep = run_time(data)
    differential = trace(data, "v(xtal_p)", keep) - trace(data, "v(xtal_n)", keep)
    return time, keep, edges.reference_crossings(time, differential)


def settled_state(data, moment, leave_out, prefix):
    """Node voltages of a settling run at moment, and its limiter gates' largest drift.

    data maps the run's saved names to arrays, as read_raw returns them. The state
    holds every node voltage but device-internal nodes (a '#' in the name) and the
    nodes in leave_out, interpolated at moment. The drift is the largest change of
    a gate's cycle mean over the run's last two whole crystal periods.
    """
    time, keep, reference = crystal_crossings(data)
    gates = limiter_gates(prefix)
    missing = [name for name in gates if f"v({name})" not in data]
    if missing:
        raise edges.MeasurementError(f"the settling run lacks the limiter gates {missing}")
    if not time[0] <= moment <= time[-1]:
        raise edges.MeasurementError(
            f"the state is asked at {moment:.6e} s, outside the run's {time[0]:.6e}"
            f" to {time[-1]:.6e} s")

    _, drift = edges.last_drift(
        time, {name: trace(data, f"v({name})", keep) for name in gates}, reference)

    state = {}
    for key in data:
        if not (key.startswith("v(") and key.endswith(")")):
            continue
        name = key[2:-1]
        if "#" in name or name in leave_out:
            continue
        state[name] = float(np.interp(moment, time, trace(data, key, keep)))
    return state, drift


def initial_conditions(state):
    """One .ic line for each node of state, in name order."""
    return "\n".join(f".ic v({name})={value:.9g}" for name, value in sorted(state.items()))
