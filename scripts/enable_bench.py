"""Enable bench figures: every output period after each enable, and the last pulse of each disable."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import edges  # noqa: E402
from scripts.rawfile import read_raw, unique_time  # noqa: E402

ENABLES = 8


def enable_edges(time, enable, vdd):
    """Rising and falling crossings of en, checked to alternate ENABLES times from a rise."""
    rise, fall = edges.crossings(time, enable, 0.5 * vdd, 0.05 * vdd)
    if rise.size != ENABLES or fall.size != ENABLES:
        raise edges.MeasurementError(
            f"en rose {rise.size} and fell {fall.size} times, {ENABLES} of each are needed")
    if np.any(fall <= rise) or np.any(rise[1:] <= fall[:-1]):
        raise edges.MeasurementError("en does not rise and fall in turn from a rise")
    return rise, fall


def cycle_figures(rising, falling, start, stop):
    """Duties of the output periods in [start, stop), the last pulse's high time and end.

    The periods run from each rising edge to the next, the first rising edge after
    start included. A pulse still high at stop is taken as high until stop, so an
    output left high shows as an overlong last pulse.
    """
    ups = rising[(rising >= start) & (rising < stop)]
    if ups.size < 2:
        raise edges.MeasurementError(
            f"{ups.size} output rising edges between {start:.4e} and {stop:.4e} s, two or more are"
            " needed")
    highs = []
    for up in ups:
        down = falling[(falling > up) & (falling < stop)]
        highs.append((down[0] if down.size else stop) - up)
    periods = np.diff(ups)
    duties = [100.0 * high / period for high, period in zip(highs[:-1], periods)]
    return duties, float(highs[-1]), periods, float(ups[0] - start), float(ups[-1] + highs[-1])


def figures(time, clock, enable, vdd):
    """Per enable: duty of every output period, the first edge's delay from en rising, the
    last pulse's width and the delay of its end from en falling.

    The last pulse's width is given against the median output period of the whole run.
    """
    time = np.asarray(time, dtype=float)
    rise, fall = enable_edges(time, enable, vdd)
    rising, falling = edges.crossings(time, clock, 0.5 * vdd, 0.05 * vdd)
    if np.any(rising < rise[0]):
        raise edges.MeasurementError("clk_out rose before the first enable")
    stops = np.append(rise[1:], time[-1])
    cycles = [cycle_figures(rising, falling, start, stop) for start, stop in zip(rise, stops)]
    period = float(np.median(np.concatenate([cycle[2] for cycle in cycles])))
    return {
        "enable_duty_pct": [duty for cycle in cycles for duty in cycle[0]],
        "disable_pulse_pct": [100.0 * cycle[1] / period for cycle in cycles],
        "first_edge_ns": [1e9 * cycle[3] for cycle in cycles],
        "last_edge_ns": [1e9 * (cycle[4] - low) for cycle, low in zip(cycles, fall)],
        "runts": edges.runts(time, clock, vdd, rising),
        "period_ns": 1e9 * period,
    }


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise SystemExit(f"{error.args[0]} is not set: run this script through signoff") from error
    data = read_raw(folder / "enable.raw")
    for name in ("time", "v(clk_out)", "v(en)"):
        if name not in data:
            raise edges.MeasurementError(f"enable.raw lacks {name}")
    time, keep = unique_time(data["time"])
    result = figures(time, data["v(clk_out)"][keep], data["v(en)"][keep], vdd)
    for name in ("enable_duty_pct", "disable_pulse_pct", "first_edge_ns", "last_edge_ns"):
        for value in result[name]:
            print(f"{name} = {value:.3f}")
    print(f"runts = {result['runts']}")
    print(f"output period {result['period_ns']:.4f} ns")


if __name__ == "__main__":
    main()
