"""Clock bench: the whole circuit at one corner, started from the running state."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import block_supply, edges, settle, spectrum  # noqa: E402
from scripts.detector_levels import detector_levels  # noqa: E402
from scripts.rawfile import read_raw, unique_time  # noqa: E402
from scripts.spice import Environment  # noqa: E402

ESR = 8.4
TARGET_AMPLITUDE = 0.80   # detector release level, peak differential
ENABLE_AT = 40e-9
SETTLE_LENGTH = 1e-6
PICK_LENGTH = 400e-9
PICK_WINDOW = 100e-9
FIRST_LOAD = 4.4e-12      # pins' load across the crystal, first guess for the kick
FREQUENCY = 49.9e6
STEP_LIMIT = "200p"
SETTLE_STEP_LIMIT = "300p"  # asleep only the comparators switch, at the crystal frequency
TAPS = [f"xdut.xclock.p{k}" for k in range(16)]
# Driven by sources, or inside the motional arm that the kick sets, so never set by .ic.
LEFT_OUT = {"vdd", "xarm", "xmid", "enable_drive"} | {f"gm{bit}_drive" for bit in range(4)}
HIGH_START = 2 / FREQUENCY  # en high from the start: window after the gated stages' wake

CRYSTAL = """
* BENCH CRYSTAL
cpin_p xtal_p 0 8p
cpin_n xtal_n 0 8p
rmotional xtal_p xarm 8.4
lmotional xarm xmid 1.34m
cmotional xmid xtal_n 7.6f
* The kick sets the motional current at the operating point and is gone 1 ps later.
ikick xmid xarm pwl(0 {kick} 1p 0)
"""

CODE_PINS = """
vgm3 gm3_drive 0 {vgm3}
vgm2 gm2_drive 0 {vgm2}
vgm1 gm1_drive 0 {vgm1}
vgm0 gm0_drive 0 {vgm0}
rgm3 gm3_drive gm3 1k
rgm2 gm2_drive gm2 1k
rgm1 gm1_drive gm1 1k
rgm0 gm0_drive gm0 1k
"""


# The blocks on the crystal pins, without the clock path behind the driver.
OSCILLATOR_GROUP = """xbias vdd 0 nbias pbias bias
xcore xtal_p xtal_n gm3 gm2 gm1 gm0 nbias vdd 0 xo_core
xdetector xtal_p xtal_n trip over nbias pbias vdd 0 detector
xdriver xtal_p xtal_n outp outn nbias pbias vdd 0 driver
xlimiter_ref xtal_p ref_clk vdd 0 limiter_ref"""

# The top cell behind its enable's source resistance, with the loads on its outputs.
TOP_CELL_TEMPLATE = """renable enable_drive en 1k
xdut xtal_p xtal_n en gm3 gm2 gm1 gm0 trip over ref_clk clk_out vdd 0 {cell}
cclock clk_out 0 50f
ctrip trip 0 5f
cover over 0 5f
cref ref_clk 0 5f"""
TOP_CELL = TOP_CELL_TEMPLATE.format(cell="eurythm")


def code_sources(code, vdd):
    return CODE_PINS.format(**{f"vgm{bit}": vdd * ((code >> bit) & 1) for bit in range(4)})


def oscillator_deck(env, code, kick):
    """Crystal with the blocks on its pins: bias, core, detector, driver, reference limiter."""
    return "\n".join([
        env.preamble(f"oscillator group at code {code}"),
        "vsupply vdd 0 {vdd}",
        CRYSTAL.format(kick=kick),
        code_sources(code, env.vdd),
        OSCILLATOR_GROUP,
        f".tran 50p {PICK_LENGTH} {PICK_LENGTH - PICK_WINDOW} {STEP_LIMIT}",
        ".control",
        "set filetype=ascii",
        "run",
        "write pick.raw v(xtal_p) v(xtal_n) i(lmotional)",
        ".endc",
        ".end",
    ])


def arm_resistance(time, differential, current):
    """Amplitude and large-signal negative resistance seen by the motional arm.

    The power that the pins deliver into the arm over whole periods, over the
    arm's mean square current, is the core's negative resistance at that
    amplitude. It sustains the crystal when it reaches the ESR.
    """
    rising, _ = edges.crossings(time, current, 0.0, 0.05 * np.ptp(current))
    if rising.size < 3:
        raise edges.MeasurementError("the crystal current did not oscillate")
    low, high = rising[0], rising[-1]
    power = edges.mean_between(time, differential * current, low, high)
    square = edges.mean_between(time, current * current, low, high)
    return edges.amplitude(time, differential, low, high), power / square


def large_signal(env, code, kick):
    env.run(f"pick{code}", oscillator_deck(env, code, kick))
    data = read_raw(env.folder / "pick.raw")
    time, keep = unique_time(data["time"])
    differential = (data["v(xtal_p)"] - data["v(xtal_n)"])[keep]
    return arm_resistance(time, differential, data["i(lmotional)"][keep])


def pick_code(env, target):
    """Lowest code whose core sustains the target amplitude, by bisection over 1..15."""
    kick = target * 2 * math.pi * FREQUENCY * FIRST_LOAD
    amplitude, resistance = large_signal(env, 15, kick)
    kick *= target / amplitude
    print(f"code 15: {amplitude:.3f} V peak differential, large-signal Rneg {resistance:.1f} ohm")
    if resistance < ESR:
        return 15, kick, resistance
    low, high, best = 0, 15, resistance
    while high - low > 1:
        code = (low + high) // 2
        amplitude, resistance = large_signal(env, code, kick)
        print(f"code {code}: {amplitude:.3f} V peak differential,"
              f" large-signal Rneg {resistance:.1f} ohm")
        if resistance >= ESR:
            high, best = code, resistance
        else:
            low = code
    return high, kick, best


def whole_deck(env, code, kick, length, start, saves, raw, initial="", enable="edge",
               step=STEP_LIMIT, metered=None):
    edge = {
        "edge": f"pwl(0 0 {ENABLE_AT} 0 {ENABLE_AT + 100e-12} {env.vdd})",
        "low": "0",
        "high": f"{env.vdd}",
    }[enable]
    # The metered copy draws each block's supply through a 0 V source of its own.
    top = [metered.text, TOP_CELL_TEMPLATE.format(cell=metered.name)] if metered else [TOP_CELL]
    return "\n".join([
        env.preamble(f"whole circuit at code {code}"),
        "vsupply vdd 0 {vdd}",
        CRYSTAL.format(kick=kick),
        code_sources(code, env.vdd),
        f"venable enable_drive 0 {edge}",
        *top,
        initial,
        f".tran 50p {length} {start} {step}",
        ".control",
        "set filetype=ascii",
        "run",
        f"write {raw} {saves}",
        ".endc",
        ".end",
    ])


def settle_asleep(env, code, kick):
    """Run the whole circuit asleep for SETTLE_LENGTH, and return its last crystal periods."""
    start = SETTLE_LENGTH - 3.5 / FREQUENCY
    env.run("settle", whole_deck(env, code, kick, SETTLE_LENGTH, start, "all", "settle.raw",
                                 settle.loop_start("xdut.xclock.", env.vdd), enable="low",
                                 step=SETTLE_STEP_LIMIT))
    return read_raw(env.folder / "settle.raw")


def running_state(data):
    """Node voltages, motional current and gate drift at the settling run's last crystal crossing.

    The crossing of the pins' differential voltage is where the motional current
    peaks and the motional capacitor is near 0 V, the state that an operating
    point with the kick current reproduces.
    """
    time, keep, reference = settle.crystal_crossings(data)
    moment = reference[-1]
    state, drift = settle.settled_state(data, moment, LEFT_OUT, "xdut.xclock.")
    current = float(np.interp(moment, time, settle.trace(data, "i(lmotional)", keep)))
    return state, current, drift


def sleep_current(data):
    """Mean supply current of the settling run over its whole crystal periods, in amperes."""
    time, keep, reference = settle.crystal_crossings(data)
    supply = -settle.trace(data, "i(vsupply)", keep)
    return edges.mean_between(time, supply, reference[0], reference[-1])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--over-ratio", type=float,
                        help="start the crystal at this multiple of the detector's upper level,"
                             " measured at the corner, with en high from the start")
    options = parser.parse_args()

    env = Environment()
    metered = block_supply.metered_copy((env.root / "cells" / "eurythm.spice").read_text())
    meters = {f"i(v.xdut.{source})": block for source, block in metered.meters.items()}

    amplitude = TARGET_AMPLITUDE
    if options.over_ratio:
        levels = detector_levels(env)
        amplitude = options.over_ratio * levels["over"]
        print(f"over level {levels['over']:.3f} V peak differential at {env.corner}")
    code, kick, resistance = pick_code(env, amplitude)
    print(f"code {code} held: large-signal Rneg {resistance:.1f} ohm"
          f" at {amplitude:.3f} V peak differential")

    asleep = settle_asleep(env, code, kick)
    state, current, gate_drift = running_state(asleep)
    sleep = sleep_current(asleep)

    period = 1 / FREQUENCY
    probes = ["v(clk_out)", "v(xtal_p)", "v(xtal_n)", "v(en)", "i(vsupply)"]
    probes += [f"v({name})" for name in TAPS]
    probes += list(meters)
    if options.over_ratio:
        length = HIGH_START + (edges.WINDOW_PERIODS + 1.2) * period
        enable = "high"
    else:
        length = ENABLE_AT + edges.WINDOW_DELAY + (edges.WINDOW_PERIODS + 1.2) * period
        enable = "edge"
    env.run("clock", whole_deck(env, code, current, length, 0, " ".join(probes), "clock.raw",
                                settle.initial_conditions(state), enable, metered=metered))
    data = read_raw(env.folder / "clock.raw")
    time, keep = unique_time(data["time"])
    trace = {name: values[keep] for name, values in data.items()}
    differential = trace["v(xtal_p)"] - trace["v(xtal_n)"]

    if options.over_ratio:
        result = edges.running_figures(time, trace["v(clk_out)"], differential,
                                       -trace["i(vsupply)"], env.vdd, HIGH_START)
    else:
        result = edges.clock_figures(time, trace["v(clk_out)"], differential, trace["v(en)"],
                                     -trace["i(vsupply)"], env.vdd)
    low, high = result["marks"][0], result["marks"][-1]
    csr = spectrum.window_csr(result["rising"], result["falling"], result["marks"])

    reference = edges.reference_crossings(time, differential)
    common = edges.cycle_means(time, 0.5 * (trace["v(xtal_p)"] + trace["v(xtal_n)"]), reference)
    swings = [edges.amplitude(time, differential, first, second)
              for first, second in zip(reference[:-1], reference[1:])]
    taps = {name: edges.amplitude(time, trace[f"v({name})"], low, high) for name in TAPS}
    weakest, tap_amplitude = edges.smallest(taps)
    blocks = block_supply.block_currents(time, -trace["i(vsupply)"], trace, meters, low, high)

    for count in result["edges"]:
        print(f"edges = {count}")
    for duty in result["duty_pct"]:
        print(f"duty_pct = {duty:.3f}")
    print(f"csr_db = {csr:.3f}")
    print(f"runts = {result['runts']}")
    print(f"idd_ma = {result['idd_ma']:.4f}")
    for block, supply in blocks.items():
        print(f"idd_{block}_ua = {1e6 * supply:.2f}")
    print(f"idd_sleep_ma = {1e3 * sleep:.4f}")
    if not options.over_ratio:
        print(f"settle_ns = {result['settle_ns']:.2f}")
        print(f"early_edges = {result['early_edges']}")
    print(f"code = {code}")
    print(f"amplitude_v = {swings[0]:.4f}")
    print(f"tap_min_mv = {1e3 * tap_amplitude:.2f}")
    print(f"cm_drift_mv = {1e3 * (max(common) - min(common)):.3f}")
    print(f"amplitude_drift_pct = {100 * abs(swings[-1] - swings[0]) / swings[0]:.3f}")
    print(f"gate_drift_mv = {1e3 * gate_drift:.4f}")
    print(f"weakest tap {weakest}, crystal period {result['tref_ns']:.4f} ns,"
          f" window {result['window_ns'][0]:.2f} to {result['window_ns'][1]:.2f} ns")
    print(f"clock bench CPU time {env.cpu_seconds:.0f} s at {env.corner}")


if __name__ == "__main__":
    main()
