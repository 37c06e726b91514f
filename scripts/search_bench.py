"""Search bench: gm_search closed through the model's crystal, fed by transistor runs."""

import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import edges  # noqa: E402
from scripts.clock_bench import ESR, FIRST_LOAD, FREQUENCY, large_signal  # noqa: E402
from scripts.detector_levels import detector_levels  # noqa: E402
from scripts.rawfile import SpiceOutputError  # noqa: E402
from scripts.spice import Environment  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "eurythm_model.sv", ROOT / "rtl" / "gm_search.sv",
           ROOT / "benches" / "search_tb.sv"]
AMPLITUDES = (0.4, 0.8, 1.0, 1.25)    # volts peak differential, below, in and above the window
CODES = range(16)
CASES = ("search", "bias_doubled", "bias_restored", "bias_halved", "bias_restored_again",
         "high_final", "over_ramp", "band", "weak")


class Core:
    """Large-signal Rneg runs of the oscillator group, kept per code as (amplitude, Rneg)."""

    def __init__(self, env):
        self.env = env
        self.kick_per_volt = 2 * math.pi * FREQUENCY * FIRST_LOAD
        self.points = {}

    def resistance(self, code, target):
        amplitude, resistance = large_signal(self.env, code, target * self.kick_per_volt)
        if amplitude <= 0:
            raise edges.MeasurementError(f"code {code} gave no amplitude")
        self.kick_per_volt *= target / amplitude
        self.points.setdefault(code, []).append((amplitude, resistance))
        print(f"code {code}: {amplitude:.3f} V peak differential, Rneg {resistance:.2f} ohm")
        return resistance


def estimated_steady(points):
    """Amplitude where Rneg falls to the ESR, read from points as the model reads them.

    Rneg is linear in 1 / A between neighbouring points and follows the two
    largest points above them. None when Rneg stays under the ESR.
    """
    points = sorted(points)
    pairs = list(zip(points[:-1], points[1:]))
    crossing = [pair for pair in pairs if (pair[0][1] - ESR) * (pair[1][1] - ESR) <= 0]
    if crossing:
        (low, low_rneg), (high, high_rneg) = crossing[0]
    elif points[-1][1] > ESR:
        (low, low_rneg), (high, high_rneg) = pairs[-1]
    else:
        return None
    if low_rneg == high_rneg:
        return None
    inverse = 1 / low + (ESR - low_rneg) * (1 / high - 1 / low) / (high_rneg - low_rneg)
    return 1 / inverse if inverse > 0 else None


def refine(core, lowest, highest):
    """One more run at each code's estimated steady amplitude inside [lowest, highest].

    The grid's points lie 0.2 to 0.45 V apart, so a run at the crossing itself puts
    the model's steady amplitude of the codes in use within about 1% of a search.
    """
    for code in CODES:
        estimate = estimated_steady(core.points[code])
        if estimate is None or not lowest <= estimate <= highest:
            continue
        if min(abs(amplitude - estimate) for amplitude, _ in core.points[code]) > 0.015 * estimate:
            core.resistance(code, estimate)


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


def table_text(levels, points):
    """The model's parameter file: detector levels, then each code's (amplitude, Rneg) points."""
    lines = [" ".join(f"{levels[name]:.5f}" for name in ("trip", "release", "over",
                                                         "over_release"))]
    for code in CODES:
        measured = sorted(points.get(code, []))
        if len(measured) < 2:
            raise edges.MeasurementError(f"code {code} has {len(measured)} Rneg points, 2 needed")
        amplitudes = [amplitude for amplitude, _ in measured]
        if any(second <= first for first, second in zip(amplitudes[:-1], amplitudes[1:])):
            raise edges.MeasurementError(f"code {code} has two points at one amplitude")
        lines.append(f"{len(measured)} " + " ".join(f"{amplitude:.5f} {resistance:.4f}"
                                                    for amplitude, resistance in measured))
    return "\n".join(lines) + "\n"


def parse_search(text):
    """Failures, cases, final code and amplitude, and steady amplitudes from the bench's log."""
    result = {"cases": {}, "steady": {}, "messages": []}
    for line in text.splitlines():
        if match := re.fullmatch(r"case (\w+): code (\d+), amplitude ([-\d.eE+]+) V", line):
            result["cases"][match[1]] = (int(match[2]), float(match[3]))
        elif match := re.fullmatch(r"case (\w+): FAIL (.*)", line):
            result["messages"].append(f"{match[1]}: {match[2]}")
        elif match := re.fullmatch(r"steady code (\d+) = ([-\d.eE+]+)", line):
            result["steady"][int(match[1])] = float(match[2])
        elif match := re.fullmatch(r"(failures|final_code) = (\d+)", line):
            result[match[1]] = int(match[2])
        elif match := re.fullmatch(r"final_amplitude_v = ([-\d.eE+]+)", line):
            result["final_amplitude_v"] = float(match[1])
    missing = [name for name in ("failures", "final_code", "final_amplitude_v") if name not in result]
    missing += [f"case {name}" for name in CASES if name not in result["cases"]]
    missing += [f"steady code {code}" for code in CODES if code not in result["steady"]]
    if missing:
        raise SpiceOutputError(f"the search bench did not print {', '.join(missing)}")
    if len(result["messages"]) > result["failures"]:
        raise SpiceOutputError("the search bench printed more failing checks than its count")
    return result


def run_search(folder, table):
    (folder / "rneg.txt").write_text(table)
    binary = folder / "search.vvp"
    outputs = []
    for command in (["iverilog", "-g2012", "-s", "search_tb", "-o", str(binary)]
                    + [str(source) for source in SOURCES],
                    ["vvp", "-n", str(binary)]):
        try:
            result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL,
                                    capture_output=True, text=True)
        except OSError as error:
            raise SpiceOutputError(f"{command[0]} cannot run: {error}") from error
        if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
            raise SpiceOutputError(f"{command[0]} failed: {(result.stdout + result.stderr)[-600:]}")
        outputs.append(result.stdout)
    (folder / "search.log").write_text(outputs[-1])
    return parse_search(outputs[-1])


def main():
    env = Environment()
    levels = detector_levels(env)
    print("detector: trip {trip:.3f} V, release {release:.3f} V, over {over:.3f} V,"
          " over releases {over_release:.3f} V".format(**levels))

    core = Core(env)
    for target in AMPLITUDES:
        for code in reversed(CODES):
            core.resistance(code, target)
    refine(core, 0.7 * levels["release"], 1.2 * levels["over"])

    result = run_search(env.folder, table_text(levels, core.points))
    for message in result["messages"]:
        print(f"search case failed, {message}")
    for name, (code, amplitude) in result["cases"].items():
        print(f"case {name}: code {code}, {amplitude:.4f} V peak differential")

    steady = result["steady"]
    codes = codes_in_use(steady, levels["release"], levels["over"])
    ratio, worst = largest_ratio(steady, codes)
    for code in codes:
        print(f"amplitude_v_code{code} = {steady[code]:.4f}")
    print(f"codes in use {codes[0]} to {codes[-1]}, largest step from code {worst}")
    print(f"code_ratio = {ratio:.4f}")
    print(f"window_margin = {levels['over'] / (levels['trip'] * ratio):.4f}")
    print(f"over_release_margin = {levels['over_release'] / (levels['release'] * ratio):.4f}")
    print(f"trip_v = {levels['trip']:.4f}")
    print(f"release_v = {levels['release']:.4f}")
    print(f"over_v = {levels['over']:.4f}")
    print(f"final_code = {result['final_code']}")
    print(f"final_amplitude_v = {result['final_amplitude_v']:.4f}")
    print(f"failures = {result['failures']}")
    print(f"search bench CPU time {env.cpu_seconds:.0f} s of ngspice at {env.corner}")


if __name__ == "__main__":
    main()
