"""Spur bench: per-phase edge timing from a short transistor run, combined by the model."""

import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import edges, settle, spectrum  # noqa: E402
from scripts.rawfile import SpiceOutputError, read_raw, unique_time  # noqa: E402
from scripts.spice import Environment  # noqa: E402

FREQUENCY = 49.9e6
PERIOD = 1 / FREQUENCY
AMPLITUDE = 0.80          # detector release level, peak differential
PIN_COMMON = 1.0
SETTLE = 20 * PERIOD      # asleep, limiters' self-bias settling
AWAKE = PERIOD / 2        # enable to the measured period, past the limiters' wake
STEP_LIMIT = "100p"
SETTLE_STEP_LIMIT = "300p"
PHASES = [f"xclock.l{k}" for k in range(16)]
DRIVEN = {"vdd", "source_p", "source_n", "enable_drive"}  # set by sources, never by .ic
MODEL = Path(__file__).resolve().parent.parent / "model" / "eurythm_model.sv"


def clock_path(env, title, enable, initial=""):
    return "\n".join([
        env.preamble(title),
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
        f"venable enable_drive 0 {enable}",
        "renable enable_drive en 1k",
        "xclock xtal_p xtal_n en clk_out nbias pbias vdd 0 eurythm_clock",
        "cclock clk_out 0 50f",
        initial,
    ])


def settle_deck(env):
    # The pins' sources start at their zero crossing, so the operating point holds every
    # coupling node at its no-signal bias and only the limiters' self-bias has to settle. The
    # amplifiers' bias loops start at vdd/2, near where they run.
    # Asleep only the comparators switch, at the crystal frequency, so the steps can be longer.
    # Longer limits than 300 ps gain nothing, because about 30% of their steps are rejected.
    return "\n".join([
        clock_path(env, "clock path asleep at the release amplitude", "0",
                   settle.loop_start("xclock.", env.vdd)),
        f".tran 50p {SETTLE} {SETTLE - 3.5 * PERIOD} {SETTLE_STEP_LIMIT}",
        ".control",
        "set filetype=ascii",
        "run",
        "write spur_settle.raw all",
        ".endc",
        ".end",
    ])


def settled_state(data):
    """Node voltages at the end of the settling run, and the limiter gates' drift."""
    time, _ = settle.run_time(data)
    if abs(time[-1] - SETTLE) > 1e-12:
        raise edges.MeasurementError(
            f"the settling run ends at {time[-1]:.6e} s, not at {SETTLE:.6e} s")
    return settle.settled_state(data, time[-1], DRIVEN, "xclock.")


def awake_deck(env, state):
    # The run starts from the settling run's last point, a zero crossing of the pins' sources,
    # and en rises there. Awake, the 400 MHz edges need short steps, so the run wakes for half a
    # period (the limiters settle within 4 ns) and measures the next whole one. The window starts
    # at most 3/32 of a period after AWAKE, which leaves 0.6 ns to spare at the stop.
    stop = AWAKE + 1.125 * PERIOD
    probes = " ".join(["v(xtal_p)", "v(xtal_n)", "v(en)", "v(clk_out)"]
                      + [f"v({name})" for name in PHASES])
    return "\n".join([
        clock_path(env, "clock path waking at the release amplitude",
                   f"pwl(0 0 100p {env.vdd})", settle.initial_conditions(state)),
        f".tran 50p {stop} 0 {STEP_LIMIT}",
        ".control",
        "set filetype=ascii",
        "run",
        f"write spur.raw {probes}",
        ".endc",
        ".end",
    ])


def phase_edges(time, traces, vdd, start):
    """Rising and falling crossings of each limiter output, after start modulo the period."""
    # A limiter edge leads its output edge by a path delay, close to PERIOD / 32, so one of
    # them falls within picoseconds of start. The edges are taken from half an edge spacing
    # earlier to avoid cutting it.
    low = start - PERIOD / 64
    rise, fall = [], []
    for name in PHASES:
        up, down = edges.crossings(time, traces[name], 0.5 * vdd, 0.05 * vdd)
        up = up[(up >= low) & (up < low + PERIOD)]
        down = down[(down >= low) & (down < low + PERIOD)]
        if up.size != 1 or down.size != 1:
            raise edges.MeasurementError(
                f"{name} has {up.size} rising and {down.size} falling edges in the period")
        rise.append((up[0] - start) % PERIOD)
        fall.append((down[0] - start) % PERIOD)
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
    for command in (["iverilog", "-g2012", "-s", "eurythm_model",
                     f"-Peurythm_model.PERIODS={periods}", "-o", str(binary), str(MODEL)],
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


def measure(folder, vdd, drift):
    """Figures of one spur run from its awake raw file in folder.

    drift is the settling run's largest gate drift, in volts.
    """

    data = read_raw(folder / "spur.raw")
    time, keep = unique_time(data["time"])
    traces = {name[2:-1]: values[keep] for name, values in data.items() if name.startswith("v(")}
    missing = [name for name in PHASES + ["clk_out"] if name not in traces]
    if missing:
        raise edges.MeasurementError(f"the run lacks {missing}")

    out_rise, out_fall = edges.crossings(time, traces["clk_out"], 0.5 * vdd, 0.05 * vdd)
    start = window_start(out_rise, AWAKE)
    if start + PERIOD > time[-1]:
        raise edges.MeasurementError("the run ends inside the measured window")
    transistor = spectrum.lines(out_rise, out_fall, start, PERIOD)

    rise, fall = phase_edges(time, traces, vdd, start)
    output = np.concatenate([out_rise, out_fall])
    output = output[(output >= start) & (output < start + PERIOD)] - start
    delays = path_delays(rise, fall, output)

    model_rise, model_fall = run_model(folder, rise, fall, delays)
    csr, worst = spectrum.carrier_to_spur(spectrum.lines(model_rise, model_fall, PERIOD, PERIOD))

    return {
        "csr_db": csr,
        "worst": worst,
        "edge_rms_ps": 1e12 * edge_rms(model_rise, model_fall, window_start(model_rise, PERIOD)),
        "gate_drift_mv": 1e3 * drift,
        "csr_transistor_db": spectrum.carrier_to_spur(transistor)[0],
        "delays_ps": (1e12 * delays.min(), 1e12 * delays.max()),
    }


def short_run(env):
    """Settling and awake runs of the clock path, and their figures."""
    env.run("spur_settle", settle_deck(env))
    state, drift = settled_state(read_raw(env.folder / "spur_settle.raw"))
    env.run("spur", awake_deck(env, state))
    return measure(env.folder, env.vdd, drift)


def main():
    env = Environment()
    result = short_run(env)

    print(f"csr_db = {result['csr_db']:.3f}")
    print(f"edge_rms_ps = {result['edge_rms_ps']:.3f}")
    print(f"gate_drift_mv = {result['gate_drift_mv']:.5f}")
    print(f"csr_transistor_db = {result['csr_transistor_db']:.3f}")
    print(f"worst line at {result['worst']} x the crystal frequency;"
          f" path delays {result['delays_ps'][0]:.1f} to {result['delays_ps'][1]:.1f} ps")
    print(f"spur bench CPU time {env.cpu_seconds:.0f} s at {env.corner}")


if __name__ == "__main__":
    main()
