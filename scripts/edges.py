"""Edge, period and duty measurements of the clock output against the crystal."""

import numpy as np

EDGES_PER_PERIOD = 8
WINDOW_DELAY = 140e-9     # measurement starts this long after enable
WINDOW_PERIODS = 8
PERIOD_TOLERANCE = 0.10   # settle: every output period within 10% of Tref/8
DUTY_LOW, DUTY_HIGH = 45.0, 55.0


class MeasurementError(ValueError):
    """A trace does not hold what the measurement needs."""


def crossings(time, value, level, band):
    """Rising and falling crossings of level, with a Schmitt band of +-band.

    A crossing counts once the trace has passed level+band (rising) or
    level-band (falling). Its time is the last interpolated pass of level
    before that, so ringing inside the band is not counted twice.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal arrays of two points or more")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise strictly")
    if not np.all(np.isfinite(value)):
        raise MeasurementError("trace holds a value that is not finite")

    above = value > level
    passes = np.nonzero(above[1:] != above[:-1])[0]
    pass_times = time[passes] + (level - value[passes]) * (
        time[passes + 1] - time[passes]) / (value[passes + 1] - value[passes])

    state = np.where(value > level + band, 1, np.where(value < level - band, -1, 0))
    marked = np.nonzero(state)[0]
    if marked.size == 0:
        return np.array([]), np.array([])
    held = state[marked]
    change = np.nonzero(held[1:] != held[:-1])[0] + 1
    # the pass of level just before the sample that left the band
    where = np.searchsorted(passes, marked[change], side="left") - 1
    times = pass_times[where]
    return times[held[change] > 0], times[held[change] < 0]


def runts(time, value, vdd, rising):
    """Count pulses that cross mid-rail but never reach 90% before falling back."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    _, falling = crossings(time, value, 0.5 * vdd, 0.05 * vdd)
    count = 0
    for start in rising:
        later = falling[falling > start]
        stop = later[0] if later.size else time[-1]
        pulse = value[(time >= start) & (time <= stop)]
        if pulse.size and pulse.max() < 0.9 * vdd:
            count += 1
    return count


def reference_crossings(time, differential):
    """Rising zero crossings of the crystal's differential voltage."""
    swing = np.ptp(differential)
    if swing <= 0:
        raise MeasurementError("the crystal trace does not swing")
    rising, _ = crossings(time, differential, 0.0, 0.05 * swing)
    if rising.size < 2:
        raise MeasurementError("fewer than two crystal periods in the trace")
    return rising


def boundaries(reference, rising, start):
    """Crystal period boundaries from start on, placed midway between output edges.

    The output edges keep a fixed phase to the crystal. The boundary offset is
    half an output period away from their circular mean phase, so no edge sits
    on a boundary.
    """
    period = np.median(np.diff(reference))
    slot = period / EDGES_PER_PERIOD
    later = rising[rising >= start]
    if later.size == 0:
        raise MeasurementError("no output edge after the window start")
    index = np.searchsorted(reference, later, side="right") - 1
    valid = index >= 0
    phase = 2 * np.pi * ((later[valid] - reference[index[valid]]) % slot) / slot
    mean = np.angle(np.mean(np.exp(1j * phase)))
    offset = ((mean / (2 * np.pi)) * slot + slot / 2) % slot
    marks = reference + offset
    marks = marks[marks >= start]
    if marks.size < WINDOW_PERIODS + 1:
        raise MeasurementError(
            f"the trace holds {max(marks.size - 1, 0)} crystal periods after the window start,"
            f" {WINDOW_PERIODS} are needed")
    return marks[:WINDOW_PERIODS + 1]


def edges_per_period(rising, marks):
    return [int(np.count_nonzero((rising >= low) & (rising < high)))
            for low, high in zip(marks[:-1], marks[1:])]


def duties(rising, falling, low, high):
    """Duty cycle in percent of every output period that starts in [low, high)."""
    values = []
    for first, second in zip(rising[:-1], rising[1:]):
        if not low <= first < high:
            continue
        fall = falling[(falling > first) & (falling < second)]
        high_time = fall[0] - first if fall.size else second - first
        values.append(100.0 * high_time / (second - first))
    if rising.size and low <= rising[-1] < high:
        raise MeasurementError("the trace ends inside the measured output periods")
    return values


def mean_between(time, value, low, high):
    """Time average of value over [low, high], by the trapezoid rule."""
    if low < time[0] or high > time[-1] or high <= low:
        raise MeasurementError("the averaging window lies outside the trace")
    inside = (time > low) & (time < high)
    points = np.concatenate(([low], time[inside], [high]))
    samples = np.interp(points, time, value)
    return float(np.trapezoid(samples, points) / (high - low))


def settle_time(rising, falling, enable, period):
    """Time from enable to the start of the first output period after which all are correct.

    Every output period from then on must lie within 10% of Tref/8 and keep its
    duty within 45 to 55%. Returns None when the output never settles.
    """
    slot = period / EDGES_PER_PERIOD
    after = rising[rising > enable]
    if after.size < 2:
        return None
    good = []
    for first, second in zip(after[:-1], after[1:]):
        fall = falling[(falling > first) & (falling < second)]
        length = second - first
        duty = 100.0 * (fall[0] - first) / length if fall.size else 100.0
        good.append(abs(length - slot) <= PERIOD_TOLERANCE * slot
                    and DUTY_LOW <= duty <= DUTY_HIGH)
    if not good[-1]:
        return None
    start = len(good) - 1
    while start > 0 and good[start - 1]:
        start -= 1
    return float(after[start] - enable)


def cycle_means(time, value, reference):
    """Mean of value over each crystal period between reference crossings."""
    return [mean_between(time, value, low, high)
            for low, high in zip(reference[:-1], reference[1:])]


def last_drift(time, traces, reference):
    """Largest change of a trace's cycle mean over the last two whole crystal periods.

    traces maps names to arrays on time; returns (name, change).
    """
    if len(reference) < 3:
        raise MeasurementError("fewer than two whole crystal periods to compare")
    drifts = {}
    for name, values in traces.items():
        means = cycle_means(time, values, reference[-3:])
        drifts[name] = abs(means[1] - means[0])
    return largest(drifts)


def clock_figures(time, clock, differential, enable_trace, supply_current, vdd):
    """All clock bench figures from the traces of one whole-circuit run.

    supply_current is the current drawn from vdd (positive). Returns a dict of
    lists or numbers, in the units of the figure names.
    """
    time = np.asarray(time, dtype=float)
    rising, falling = crossings(time, clock, 0.5 * vdd, 0.05 * vdd)
    enable_rise, _ = crossings(time, enable_trace, 0.5 * vdd, 0.05 * vdd)
    if enable_rise.size != 1:
        raise MeasurementError(f"enable must rise once, it rose {enable_rise.size} times")
    enable = enable_rise[0]
    reference = reference_crossings(time, differential)
    period = float(np.median(np.diff(reference)))

    settle = settle_time(rising, falling, enable, period)
    if settle is None:
        settle = float(time[-1] - enable)

    result = running_figures(time, clock, differential, supply_current, vdd,
                             enable + WINDOW_DELAY)
    result.update({
        "settle_ns": 1e9 * settle,
        "early_edges": int(np.count_nonzero(rising < enable)),
    })
    return result


def running_figures(time, clock, differential, supply_current, vdd, start):
    """Edges, duty and current over the crystal periods from start on.

    Also returns the output's edges and the period boundaries, for its spectrum.
    """
    time = np.asarray(time, dtype=float)
    rising, falling = crossings(time, clock, 0.5 * vdd, 0.05 * vdd)
    reference = reference_crossings(time, differential)
    period = float(np.median(np.diff(reference)))
    marks = boundaries(reference, rising, start)

    return {
        "edges": edges_per_period(rising, marks),
        "duty_pct": duties(rising, falling, marks[0], marks[-1]),
        "idd_ma": 1e3 * mean_between(time, supply_current, marks[0], marks[-1]),
        "runts": runts(time, clock, vdd, rising),
        "tref_ns": 1e9 * period,
        "window_ns": (1e9 * marks[0], 1e9 * marks[-1]),
        "marks": marks,
        "rising": rising,
        "falling": falling,
    }


def amplitude(time, value, low, high):
    """Half the peak-to-peak swing of value inside [low, high]."""
    inside = (time >= low) & (time <= high)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError("too few points to take an amplitude")
    return 0.5 * float(np.ptp(value[inside]))


def smallest(values):
    """The smallest of named values, as (name, value)."""
    if not values:
        raise MeasurementError("nothing to pick from")
    name = min(values, key=values.get)
    return name, values[name]


def largest(values):
    """The largest of named values, as (name, value)."""
    if not values:
        raise MeasurementError("nothing to pick from")
    name = max(values, key=values.get)
    return name, values[name]
