"""Agree bench: the model's spur level against the whole circuit's, at one mismatch seed."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import edges, settle, spectrum, spur_bench  # noqa: E402
from scripts.clock_bench import (ENABLE_AT, TAPS, TARGET_AMPLITUDE, pick_code,  # noqa: E402
                                 running_state, settle_asleep, whole_deck)
from scripts.rawfile import read_raw, unique_time  # noqa: E402
from scripts.spice import Environment  # noqa: E402

# The whole circuit starts from the settling run's state at a crystal crossing, and over the
# first 100 ns after that start the taps' phase against the pins moves by up to 40 ps. The window
# starts past it, where the clock bench's edges repeat within 3 ps.
WAKE = 5.0                # crystal periods from enable to the measured window
PERIODS = 2               # measured crystal periods, as many as the model's run repeats


def periodic_settle(rising, enable, period):
    """Time from enable to the first output rising edge from which the train repeats.

    With mismatch the output periods are unequal, so the wake rule of nominal
    devices (every output period within 10% of Tref/8) does not apply. Here
    every rising edge from the one found on must recur one crystal period later
    within the same 10% of Tref/8.
    """
    tolerance = edges.PERIOD_TOLERANCE * period / edges.EDGES_PER_PERIOD
    after = np.asarray(rising, dtype=float)
    after = after[after > enable]
    count = edges.EDGES_PER_PERIOD
    if after.size < 2 * count:
        raise edges.MeasurementError(f"{after.size} output edges after enable,"
                                     f" {2 * count} needed")
    good = np.abs(after[count:] - after[:-count] - period) <= tolerance
    if not good[-1]:
        raise edges.MeasurementError("the output does not repeat with the crystal period")
    start = good.size - 1
    while start > 0 and good[start - 1]:
        start -= 1
    return float(after[start] - enable)


def whole_circuit_lines(time, clock, differential, enable, vdd):
    """Carrier-to-spur ratio and wake of the output, from one whole-circuit run.

    The window holds PERIODS crystal periods from WAKE periods after enable,
    and starts half an output slot before an output edge.
    """
    reference = edges.reference_crossings(time, differential)
    period = float(np.median(np.diff(reference)))
    rising, falling = edges.crossings(time, clock, 0.5 * vdd, 0.05 * vdd)
    start = spur_bench.window_start(rising, enable + WAKE * period)
    if start + PERIODS * period > time[-1]:
        raise edges.MeasurementError("the run ends inside the measured window")
    csr, worst = spectrum.carrier_to_spur(spectrum.lines(rising, falling, start, period, PERIODS))
    settle = periodic_settle(rising, enable, period)
    return {"csr_db": csr, "worst": worst, "settle_ns": 1e9 * settle, "tref_ns": 1e9 * period}


def spur_error(model_db, transistor_db):
    """Difference of the two worst-line levels, in dB."""
    return abs(model_db - transistor_db)


def main():
    env = Environment()

    # WHOLE CIRCUIT
    code, kick, resistance = pick_code(env, TARGET_AMPLITUDE)
    print(f"code {code} held: large-signal Rneg {resistance:.1f} ohm")
    state, current, gate_drift = running_state(settle_asleep(env, code, kick))
    initial = settle.initial_conditions(state)
    period = spur_bench.PERIOD
    length = ENABLE_AT + (WAKE + PERIODS + 1.2) * period
    probes = "v(clk_out) v(xtal_p) v(xtal_n) v(en) " + " ".join(f"v({name})" for name in TAPS)
    env.run("agree", whole_deck(env, code, current, length, 0, probes, "agree.raw", initial))
    data = read_raw(env.folder / "agree.raw")
    time, keep = unique_time(data["time"])
    trace = {name: values[keep] for name, values in data.items()}
    enable_rise, _ = edges.crossings(time, trace["v(en)"], 0.5 * env.vdd, 0.05 * env.vdd)
    if enable_rise.size != 1:
        raise edges.MeasurementError(f"enable rose {enable_rise.size} times")
    whole = whole_circuit_lines(time, trace["v(clk_out)"], trace["v(xtal_p)"] - trace["v(xtal_n)"],
                                enable_rise[0], env.vdd)

    # MODEL
    model = spur_bench.short_run(env)

    print(f"csr_transistor_db = {whole['csr_db']:.3f}")
    print(f"csr_model_db = {model['csr_db']:.3f}")
    print(f"spur_error_db = {spur_error(model['csr_db'], whole['csr_db']):.3f}")
    print(f"settle_ns = {whole['settle_ns']:.2f}")
    print(f"gate_drift_mv = {1e3 * gate_drift:.4f}")
    print(f"worst lines at {whole['worst']} (transistors) and {model['worst']} (model)"
          f" x the crystal frequency, crystal period {whole['tref_ns']:.4f} ns")
    print(f"agree bench CPU time {env.cpu_seconds:.0f} s at {env.corner}")


if __name__ == "__main__":
    main()
