"""Spur bench: per-phase edge timing from a short transistor run, combined by the model."""

import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import edges, spectrum  # noqa: E402
from scripts.rawfile import SpiceOutputError, read_raw, unique_time  # noqa: E402
from scripts.spice import Environment  # noqa: E402

FREQUENCY = 49.9e6
PERIOD = 1 / FREQUENCY
AMPLITUDE = 0.80          # detector release level, peak differential
PIN_COMMON = 1.0
SETTLE = 20 * PERIOD      # asleep, limiters' self-bias settling
AWAKE = PERIOD            # enable to the measured period
STEP_LIMIT = "100p"
PHASES = [f"xclock.l{k}" for k in range(16)]
GATES = [f"xclock.xlimiter{k}.g" for k in range(16)]
MODEL = Path(__file__).resolve().parent.parent / "model" / "eurythm_model.sv"


def spur_deck(env):
    enable_at = SETTLE
    stop = SETTLE + AWAKE + 1.2 * PERIOD
    probes = " ".join(["v(xtal_p)", "v(xtal_n)", "v(en)", "v(clk_out)"]
                      + [f"v({name})" for name in PHASES + GATES])
    # The pins' sources start at their zero crossing, so the operating point holds every
    # coupling node at its no-signal bias and only the limiters' self-bias has to settle.
    # Awake, a nanosecond costs about fifteen times as much as asleep, so the run wakes for one
    # period and measures the next.
    return "\n".join([
        env.preamble("clock path driven at the release amplitude"),
        "vsupply vdd 0 {vdd}",
        "xbias vdd 0 nbias pbias bias",
        "",
        "* PINS",
        f"vsource_p source_p 0 sin({PIN_COMMON} {AMPLITUDE / 2} {FREQUENCY})",
        f"vsource_n source_n 0 sin({PIN_COMMON} {-AMPLITUDE / 2} {FREQUENCY})",
        "rsource_p source_p xtal_p 100",
        "rsource_n source_n xtal_n 100",
        "cpin_p xtal_p 0 8p",
        "cpin_n xtal_n 0 8p",
        "cwire_p xtal_p 0 20f",
        "cwire_n xtal_n 0 20f",
        "",
        f"venable enable_drive 0 pwl(0 0 {enable_at} 0 {enable_at + 100e-12} {env.vdd})",
        "renable enable_drive en 1k",
        "xclock xtal_p xtal_n en clk_out nbias pbias vdd 0 eurythm_clock",
        "cclock clk_out 0 50f",
        f".tran 50p {stop} {SETTLE - 3.5 * PERIOD} {STEP_LIMIT}",
        ".control",
        "set filetype=ascii",
        "run",
        f"write spur.raw {probes}",
        ".endc",
        ".end",
    ])


def phase_edges(time, traces, vdd, start):
    """Rising and falling crossings of each limiter output in [start, start + PERIOD)."""
    rise, fall = [], []
    for name in PHASES:
        up, down = edges.crossings(time, traces[name], 0.5 * vdd, 0.05 * vdd)
        up = up[(up >= start) & (up < start + PERIOD)]
        down = down[(down >= start) & (down < start + PERIOD)]
        if up.size != 1 or down.size != 1:
            raise edges.MeasurementError(
                f"{name} has {up.size} rising and {down.size} falling edges in the period")
        rise.append(up[0] - start)
        fall.append(down[0] - start)
    return np.array(rise), np.array(fall)


def pair_change(rise, mate_fall, period=PERIOD):
    """Mean of a rising edge and its mate's nearest falling edge, on the period's circle."""
    apart = (mate_fall - rise + period / 2) % period - period / 2
    return (rise + 0.5 * apart) % period


def path_delays(rise, fall, output, period=PERIOD):
    """Delay from each pair's change to the output edge it causes.

    rise and fall are the sixteen limiter outputs' edge times in one period;
    output holds the output's edge times in that period (both senses). The
    change of pair j is the mean of l[j] rising and its mate l[j+8] falling.
    """
    output = np.sort(np.asarray(output, dtype=float) % period)
    if output.size != 16:
        raise edges.MeasurementError(f"{output.size} output edges in the period, 16 expected")
    slot = period / 16
    delays, used = [], set()
    for index in range(16):
        change = pair_change(rise[index], fall[(index + 8) % 16], period)
        after = (output - change) % period
        nearest = int(np.argmin(after))
        if after[nearest] >= slot or nearest in used:
            raise edges.MeasurementError(
                f"no output edge of its own within {slot * 1e12:.0f} ps after pair change {index}")
        used.add(nearest)
        delays.append(after[nearest])
    return np.array(delays)


def run_model(folder, rise, fall, delays, periods=3):
    """Edge combination in the model; returns its output's rising and falling edges."""
    timing = folder / "timing.txt"
    lines = [f"{PERIOD:.9e}"]
    lines += [f"{r:.9e} {f:.9e} {d:.9e}" for r, f, d in zip(rise, fall, delays)]
    timing.write_text("\n".join(lines) + "\n")
    binary = folder / "model.vvp"
    for command in (["iverilog", "-g2012", f"-Peurythm_model.PERIODS={periods}",
                     "-o", str(binary), str(MODEL)],
                    ["vvp", "-n", str(binary)]):
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise SpiceOutputError(f"{command[0]} failed: {(result.stdout + result.stderr)[-400:]}")
    return read_model_edges(folder / "edges.txt")


def read_model_edges(path):
    rising, falling = [], []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpiceOutputError(f"cannot read {path}: {error}") from error
    for line in text.splitlines():
        fields = line.split()
        try:
            if len(fields) != 2 or fields[0] not in ("0", "1"):
                raise ValueError(line)
            (rising if fields[0] == "1" else falling).append(float(fields[1]))
        except ValueError as error:
            raise SpiceOutputError(f"{path}: bad edge line {line!r}") from error
    if not rising or not falling:
        raise SpiceOutputError(f"{path}: the model's output never switched")
    return np.array(rising), np.array(falling)


def edge_rms(rising, falling, start):
    """Rms offset of the rising and falling edges from their own even grids."""
    errors = np.concatenate([
        spectrum.edge_errors(rising, start, PERIOD, 8),
        spectrum.edge_errors(falling, start, PERIOD, 8),
    ])
    return float(np.sqrt(np.mean(errors ** 2)))


def window_start(rising, start):
    """A point half an output slot before the first rising edge after start."""
    later = rising[rising >= start]
    if later.size == 0:
        raise edges.MeasurementError("no output edge after the window start")
    return later[0] - PERIOD / 32


def measure(folder, vdd):
    """Figures of one spur run from its raw file in folder."""
    data = read_raw(folder / "spur.raw")
    time, keep = unique_time(data["time"])
    traces = {name[2:-1]: values[keep] for name, values in data.items() if name.startswith("v(")}
    missing = [name for name in PHASES + GATES + ["clk_out"] if name not in traces]
    if missing:
        raise edges.MeasurementError(f"the run lacks {missing}")

    measured = SETTLE + AWAKE
    out_rise, out_fall = edges.crossings(time, traces["clk_out"], 0.5 * vdd, 0.05 * vdd)
    start = window_start(out_rise, measured)
    transistor = spectrum.lines(out_rise, out_fall, start, PERIOD)

    rise, fall = phase_edges(time, traces, vdd, start)
    output = np.concatenate([out_rise, out_fall])
    output = output[(output >= start) & (output < start + PERIOD)] - start
    delays = path_delays(rise, fall, output)

    model_rise, model_fall = run_model(folder, rise, fall, delays)
    csr, worst = spectrum.carrier_to_spur(spectrum.lines(model_rise, model_fall, PERIOD, PERIOD))

    # self-bias drift over the last period asleep, as the clock bench's settling run reads it
    reference = edges.reference_crossings(time, traces["xtal_p"] - traces["xtal_n"])
    reference = reference[reference < SETTLE]
    if reference.size < 3:
        raise edges.MeasurementError("fewer than two crystal periods before the wake")
    drift = {}
    for name in GATES:
        means = edges.cycle_means(time, traces[name], reference[-3:])
        drift[name] = abs(means[1] - means[0])

    return {
        "csr_db": csr,
        "worst": worst,
        "edge_rms_ps": 1e12 * edge_rms(model_rise, model_fall, window_start(model_rise, PERIOD)),
        "gate_drift_mv": 1e3 * edges.largest(drift)[1],
        "csr_transistor_db": spectrum.carrier_to_spur(transistor)[0],
        "delays_ps": (1e12 * delays.min(), 1e12 * delays.max()),
    }


def main():
    env = Environment()
    env.run("spur", spur_deck(env))
    result = measure(env.folder, env.vdd)

    print(f"csr_db = {result['csr_db']:.3f}")
    print(f"edge_rms_ps = {result['edge_rms_ps']:.3f}")
    print(f"gate_drift_mv = {result['gate_drift_mv']:.5f}")
    print(f"csr_transistor_db = {result['csr_transistor_db']:.3f}")
    print(f"worst line at {result['worst']} x the crystal frequency;"
          f" path delays {result['delays_ps'][0]:.1f} to {result['delays_ps'][1]:.1f} ps")
    print(f"spur bench CPU time {env.cpu_seconds:.0f} s at {env.corner}")


if __name__ == "__main__":
    main()
