"""Line spectrum of an edge train against the crystal period."""

import numpy as np

from scripts.edges import MeasurementError

CARRIER = 8
HIGHEST = 15


def high_intervals(rising, falling, start, stop):
    """Intervals in [start, stop) where the train is high, from its edge times.

    The level at start follows from the last edge before it. Edges must
    alternate, rising and falling.
    """
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    marks = sorted([(time, 1) for time in rising] + [(time, 0) for time in falling])
    if not marks:
        raise MeasurementError("the train has no edges")
    levels = [level for _, level in marks]
    if any(first == second for first, second in zip(levels[:-1], levels[1:])):
        raise MeasurementError("rising and falling edges do not alternate")
    before = [level for time, level in marks if time < start]
    if not before:
        raise MeasurementError("no edge before the window fixes its starting level")

    intervals = []
    high_from = start if before[-1] == 1 else None
    for time, level in marks:
        if time < start or time >= stop:
            continue
        if level == 1:
            high_from = time
        elif high_from is not None:
            intervals.append((high_from, time))
            high_from = None
    if high_from is not None:
        intervals.append((high_from, stop))
    if not intervals:
        raise MeasurementError("the train stays low over the window")
    return intervals


def lines(rising, falling, start, period, periods=1, highest=HIGHEST):
    """Complex Fourier coefficients of the train at 1 to highest times 1/period.

    The window is a whole number of crystal periods from start, and the train
    is taken as repeating with it, so lines fall on the crystal harmonics.
    """
    if period <= 0 or periods < 1:
        raise MeasurementError("the window needs a positive period and one period or more")
    stop = start + periods * period
    intervals = np.array(high_intervals(rising, falling, start, stop))
    harmonics = np.arange(1, highest + 1)
    omega = 2 * np.pi * harmonics[:, None] / period
    pieces = (np.exp(-1j * omega * intervals[:, 0]) - np.exp(-1j * omega * intervals[:, 1]))
    return dict(zip(harmonics.tolist(),
                    pieces.sum(axis=1) / (1j * omega[:, 0] * periods * period)))


def carrier_to_spur(coefficients):
    """Carrier over the largest other line, in dB, with the harmonic of that line."""
    if CARRIER not in coefficients:
        raise MeasurementError("the spectrum lacks the carrier")
    others = {harmonic: abs(value) for harmonic, value in coefficients.items()
              if harmonic != CARRIER}
    if not others:
        raise MeasurementError("the spectrum has no line beside the carrier")
    worst = max(others, key=others.get)
    spur = others[worst]
    if spur == 0:
        return float("inf"), worst
    return 20 * np.log10(abs(coefficients[CARRIER]) / spur), worst


def edge_errors(times, start, period, count):
    """Each edge's offset from an evenly spaced grid of count edges per period.

    The grid's phase is the edges' mean offset, so a common delay is no error.
    times must hold exactly count edges in [start, start + period), so start
    should lie between two edges.
    """
    times = np.sort(np.asarray(times, dtype=float))
    inside = times[(times >= start) & (times < start + period)]
    if inside.size != count:
        raise MeasurementError(f"{inside.size} edges in the period, {count} expected")
    slot = period / count
    offsets = (inside - start) - slot * np.arange(count)
    return offsets - offsets.mean()


def window_csr(rising, falling, marks):
    """Carrier-to-spur ratio in dB over the periods between the first and last mark."""
    periods = len(marks) - 1
    if periods < 1:
        raise MeasurementError("the window needs two period marks or more")
    coefficients = lines(rising, falling, marks[0], (marks[-1] - marks[0]) / periods, periods)
    return carrier_to_spur(coefficients)[0]
