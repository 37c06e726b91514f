"""Amplitude bench: steady crystal amplitude per Gm code against the detector's window."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import edges  # noqa: E402
from scripts.clock_bench import ESR, FIRST_LOAD, FREQUENCY, large_signal  # noqa: E402
from scripts.detector_levels import detector_levels  # noqa: E402
from scripts.spice import Environment  # noqa: E402

TOP_CODE = 15
FLOOR = 0.3               # volts peak differential, lowest amplitude that is run
STEPS = 5
STEP_GUESS = 1.12         # first guess of the amplitude ratio of neighbouring codes


def steady_amplitude(points):
    """Amplitude where the large-signal Rneg falls to the ESR.

    A limiting core's Rneg goes as a / amplitude + b, the second term being
    the pins' losses, so the crossing is interpolated linearly in 1 / amplitude
    between the closest pair of points that brackets it, or else between the
    two points nearest to it. None means that Rneg does not fall with amplitude
    there and no crossing can be placed.
    """
    points = sorted(points)
    if len(points) < 2 or any(amplitude <= 0 for amplitude, _ in points):
        raise edges.MeasurementError(f"a steady amplitude needs Rneg at two amplitudes: {points}")
    pairs = list(zip(points[:-1], points[1:]))
    bracketing = [pair for pair in pairs if (pair[0][1] - ESR) * (pair[1][1] - ESR) <= 0]
    if bracketing:
        first, second = bracketing[0]
    else:
        first, second = sorted(points, key=lambda point: abs(point[1] - ESR))[:2]
    inverse = (1 / first[0], 1 / second[0])
    slope = (second[1] - first[1]) / (inverse[1] - inverse[0])
    if slope <= 0:
        return None
    crossing = inverse[0] + (ESR - first[1]) / slope
    return 1 / crossing if crossing > 0 else math.inf


def fitted_slope(points):
    """Slope of Rneg against 1 / amplitude between the two points nearest the ESR."""
    first, second = sorted(points, key=lambda point: abs(point[1] - ESR))[:2]
    if first[0] == second[0]:
        return 0.0
    return (second[1] - first[1]) / (1 / second[0] - 1 / first[0])


def codes_in_use(amplitudes, release, over):
    """Codes that settle inside the window, with the nearest code below and above it."""
    codes = sorted(amplitudes)
    inside = [code for code in codes if release <= amplitudes[code] <= over]
    below = [code for code in codes if amplitudes[code] < release]
    above = [code for code in codes if amplitudes[code] > over]
    chosen = inside + below[-1:] + above[:1]
    if not chosen:
        raise edges.MeasurementError("no code was measured")
    return sorted(chosen)


def largest_ratio(amplitudes, codes):
    """Largest steady-amplitude ratio of neighbouring codes among codes, and its lower code."""
    pairs = [(code, code + 1) for code in codes if code + 1 in codes]
    if not pairs:
        raise edges.MeasurementError(f"no two neighbouring codes among {codes}")
    worst, ratio = None, 0.0
    for lower, upper in pairs:
        if amplitudes[upper] <= 0:
            raise edges.MeasurementError(f"code {upper} has no steady amplitude")
        step = math.inf if amplitudes[lower] <= 0 else amplitudes[upper] / amplitudes[lower]
        if step > ratio:
            worst, ratio = lower, step
    return ratio, worst


class Core:
    """Large-signal Rneg runs of the oscillator group, kept per code."""

    def __init__(self, env):
        self.env = env
        self.kick_per_volt = 2 * math.pi * FREQUENCY * FIRST_LOAD
        self.points = {}
        self.slope = None

    def resistance(self, code, target):
        amplitude, resistance = large_signal(self.env, code, target * self.kick_per_volt)
        if amplitude <= 0:
            raise edges.MeasurementError(f"code {code} gave no amplitude")
        self.kick_per_volt *= target / amplitude
        self.points.setdefault(code, []).append((amplitude, resistance))
        print(f"code {code}: {amplitude:.3f} V peak differential, Rneg {resistance:.2f} ohm")
        return resistance

    def lowest_sustaining(self, target):
        """Lowest code whose Rneg at target reaches the ESR, by bisection."""
        if self.resistance(TOP_CODE, target) < ESR:
            raise edges.MeasurementError(f"code {TOP_CODE} does not sustain {target:.3f} V")
        low, high = 0, TOP_CODE
        while high - low > 1:
            code = (low + high) // 2
            if self.resistance(code, target) >= ESR:
                high = code
            else:
                low = code
        return high

    def steady(self, code, guess):
        """Steady amplitude of code by secant steps in 1 / amplitude from guess.

        The second run uses the slope found for the last code. It stops
        once a run lies within 1.5% of the estimate. 0 means that the code
        sustains no amplitude above FLOOR.
        """
        if not self.points.get(code):
            self.resistance(code, guess)
        if len(self.points[code]) < 2:
            amplitude, resistance = self.points[code][0]
            if self.slope and self.slope[1] > 0:
                # the slope grows with the tail current, so with the code
                slope = self.slope[1] * code / max(self.slope[0], 1)
                target = 1 / (1 / amplitude + (ESR - resistance) / slope)
            else:
                target = amplitude * (STEP_GUESS if resistance > ESR else 1 / STEP_GUESS)
            self.resistance(code, min(max(target, 0.85 * amplitude), 1.15 * amplitude))
        for _ in range(STEPS):
            measured = self.points[code]
            estimate = steady_amplitude(measured)
            if estimate is None:
                if all(resistance < ESR for _, resistance in measured):
                    return 0.0
                raise edges.MeasurementError(f"Rneg of code {code} does not fall with amplitude")
            if min(abs(amplitude - estimate) for amplitude, _ in measured) < 0.015 * estimate:
                self.slope = (code, fitted_slope(measured))
                return estimate
            if estimate < FLOOR:
                if any(amplitude <= 1.05 * FLOOR and resistance < ESR
                       for amplitude, resistance in measured):
                    return 0.0
                estimate = FLOOR
            nearest = min(measured, key=lambda point: abs(point[0] - estimate))[0]
            self.resistance(code, min(max(estimate, 0.6 * nearest), 1.6 * nearest))
        raise edges.MeasurementError(f"no steady amplitude for code {code} after {STEPS} steps")


def main():
    env = Environment()
    levels = detector_levels(env)
    trip, release, over = levels["trip"], levels["release"], levels["over"]
    print(f"detector: trip {trip:.3f} V, release {release:.3f} V, over {over:.3f} V")

    core = Core(env)
    first = core.lowest_sustaining(release)
    amplitudes = {}
    step = STEP_GUESS
    for code in range(max(first - 1, 0), TOP_CODE + 1):
        if code - 1 in amplitudes and amplitudes[code - 1] > 0:
            guess = amplitudes[code - 1] * step
        else:
            guess = release
        amplitudes[code] = core.steady(code, guess)
        if amplitudes[code] > over:
            break
        if amplitudes.get(code - 1, 0) > 0:
            step = amplitudes[code] / amplitudes[code - 1]

    codes = codes_in_use(amplitudes, release, over)
    ratio, worst = largest_ratio(amplitudes, codes)
    for code in sorted(amplitudes):
        print(f"amplitude_v_code{code} = {amplitudes[code]:.4f}")
    print(f"codes in use {codes[0]} to {codes[-1]}, largest step from code {worst}")
    print(f"code_ratio = {ratio:.4f}")
    print(f"trip_v = {trip:.4f}")
    print(f"release_v = {release:.4f}")
    print(f"over_v = {over:.4f}")
    print(f"window_margin = {over / (trip * ratio):.4f}")
    print(f"amplitude bench CPU time {env.cpu_seconds:.0f} s at {env.corner}")


if __name__ == "__main__":
    main()
