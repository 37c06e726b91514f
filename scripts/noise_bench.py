"""Noise bench: phase noise of clk_out at 100 kHz offset.

ngspice has no periodic noise analysis and its devices are silent in transient, so this is an
estimate from .noise runs at operating points that stand for the crossings, not a periodic
noise analysis.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import edges, settle  # noqa: E402
from scripts.clock_bench import (ESR, FREQUENCY, OSCILLATOR_GROUP, TARGET_AMPLITUDE,  # noqa: E402
                                 TOP_CELL, code_sources, pick_code)
from scripts.rawfile import SpiceOutputError, read_raw, unique_time  # noqa: E402
from scripts.spice import Environment  # noqa: E402

BOLTZMANN = 1.380649e-23
OFFSET = 100e3
MULTIPLE = 8                # clk_out over the crystal
PAIRS = 8                   # limiter mates k and k+8 make one output edge each
TOP_FREQUENCY = 1e11        # far above the bandwidth of every edge here
POINTS_PER_DECADE = 5
TAP_RESISTANCE = "25k"      # the polyphase's output impedance, as in the limiter bench
EDGE_PERIODS = 2.5
EDGE_STEP = "25p"

# BENCH CRYSTAL
# Named as in the clock bench's crystal: rmotional is the ESR.
LMOTIONAL = 1.34e-3
CMOTIONAL = 7.6e-15
RMOTIONAL = ESR

# KLU breaks .noise, so every deck here keeps the default solver.
OPTIONS = "reltol=1e-4"

PINS = """
* BENCH PINS
* The crystal's pin capacitors without its motional arm, and a test current into xtal_p.
cpin_p xtal_p 0 8p
cpin_n xtal_n 0 8p
itest xtal_n xtal_p dc 0 ac 1
"""

PATH_GROUPS = [
    ("driver", "xdut.xclock.xdriver."),
    ("filter", "xdut.xclock.xfilter."),
    ("limiter", "xdut.xclock.xlimiter"),
    ("combiner", "xdut.xclock.xcombiner."),
    ("core", ""),           # core, bias, detector, reference limiter and the bench's drives
]

# COMBINER LEVELS
# output pair, instances of the level, toggle rate over the crystal frequency
LEVELS = {
    "x0_90": ("a", "ab", 4, 2),
    "xab": ("e", "eb", 2, 4),
    "xef": ("g", "gb", 1, 8),
}
FIRST_LEVEL = ["x0_90.", "x45_135.", "x22_112.", "x67_157."]
SECOND_LEVEL = ["xab.", "xcd."]
BALANCE = 0.01              # largest difference of an output pair at the balanced point, V
GATED = ["xna3.", "xna3e.", "xpa3.", "xpa3e.", "xna4.", "xpa4."]   # the gated NAND and its load


# ARITHMETIC

def leeson(offset, carrier, noise_factor, power, loaded_q, load_reactance, esr,
           flicker_corner, temperature):
    """Single-sideband phase noise of the crystal loop in dBc/Hz, Leeson's equation.

    L(fm) = 10 log10[ 2 F k T / Ps * ((f0 / (2 QL fm))^2 + (rmotional / X)^2) * (1 + fc / fm) ]

    Ps = rmotional * Irms^2 is the power in the motional arm. QL = 2 pi f0 lmotional / rmotional,
    because with no shunt capacitance the load leaves the arm's Q as it is. X is the reactance of
    the load across the pins, which the arm's own reactance matches at f0. F = 1 + Sv / (4 k T
    rmotional), with Sv the open-circuit noise density of the pins, and fc is the core's flicker
    corner. The second term is the floor of the pins' own noise, which takes over once the
    offset has moved the arm's reactance by more than X.
    """
    resonator = (carrier / (2 * loaded_q * offset)) ** 2
    floor = (esr / load_reactance) ** 2
    density = (2 * noise_factor * BOLTZMANN * temperature / power
               * (resonator + floor) * (1 + flicker_corner / offset))
    return 10 * math.log10(density)


def phase_noise(timing_density, output_frequency):
    """dBc/Hz of a clock whose edge timing error has the one-sided density timing_density (s^2/Hz)."""
    if not timing_density > 0:
        raise edges.MeasurementError(f"timing density {timing_density} is not positive")
    return 10 * math.log10(0.5 * (2 * math.pi * output_frequency) ** 2 * timing_density)


def timing_density(density_at_toggle, integral_above, toggle_frequency, slope_factor):
    """One-sided density (s^2/Hz) at small offsets of a node's edge timing error.

    A node that toggles at toggle_frequency samples its own noise at each crossing with a slope
    of alternating sign, so its noise at the odd multiples of toggle_frequency folds onto the
    offset: twice the density at toggle_frequency, plus the density above twice that frequency
    spread over the odd multiples. slope_factor is the mean of 1/slope^2 over the crossings.
    """
    return (2 * density_at_toggle + integral_above / toggle_frequency) * slope_factor


def decibel_sum(levels):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


def power_law(frequency, density, where):
    """Density at where, on a power law between the sweep's points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not frequency[0] <= where <= frequency[-1]:
        raise edges.MeasurementError(f"{where:g} Hz lies outside the sweep")
    index = min(int(np.searchsorted(frequency, where, side="right")) - 1, frequency.size - 2)
    low, high = frequency[index], frequency[index + 1]
    if density[index] <= 0 or density[index + 1] <= 0:
        return float(np.interp(where, frequency, density))
    exponent = math.log(density[index + 1] / density[index]) / math.log(high / low)
    return float(density[index] * (where / low) ** exponent)


def integrate_density(frequency, density, lower):
    """Integral of a one-sided density from lower to the sweep's end, power law between points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise edges.MeasurementError("the sweep needs two or more rising frequencies")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise edges.MeasurementError("the noise density holds a negative or undefined value")
    start = power_law(frequency, density, lower)
    keep = frequency > lower
    points = np.concatenate(([lower], frequency[keep]))
    values = np.concatenate(([start], density[keep]))
    total = 0.0
    for low, high, first, second in zip(points[:-1], points[1:], values[:-1], values[1:]):
        if first <= 0 or second <= 0:
            total += 0.5 * (first + second) * (high - low)
            continue
        exponent = math.log(second / first) / math.log(high / low)
        if abs(exponent + 1) < 1e-9:
            total += first * low * math.log(high / low)
        else:
            total += first * low / (exponent + 1) * ((high / low) ** (exponent + 1) - 1)
    return total


# NGSPICE OUTPUT

def device_spectra(vectors):
    """Each noisy device's output noise from an ngspice noise plot, by instance path.

    The plot holds one total for each device and also its parts (a MOS's id and 1overf, a
    resistor's thermal). Only the totals are kept, and they must add up to onoise_spectrum.
    """
    if "onoise_spectrum" not in vectors:
        raise SpiceOutputError("the noise plot has no onoise_spectrum")
    names = {name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"}
    if not names:
        raise SpiceOutputError("the noise plot has no device contributions")
    devices = {}
    for name in names:
        # a part carries its device's total as a prefix
        if any(name[:cut] in names for cut in range(len(name)) if name[cut] in "._"):
            continue
        rest = name[len("onoise") + 1:]
        letter, _, path = rest.partition(".")
        devices[path if path and len(letter) == 1 else rest] = np.asarray(vectors[name])
    total = np.asarray(vectors["onoise_spectrum"])
    added = sum(devices.values())
    if not np.allclose(added, total, rtol=1e-3, atol=0):
        raise SpiceOutputError("the device contributions do not add up to onoise_spectrum")
    return devices


def grouped(devices, groups):
    """Sum of the device spectra by the first group whose prefix starts the device's path."""
    sums = {}
    for path, spectrum in devices.items():
        for name, prefix in groups:
            if path.startswith(prefix):
                sums[name] = sums.get(name, 0) + spectrum
                break
        else:
            raise SpiceOutputError(f"no group holds the noisy device {path}")
    return sums


def read_noise(path):
    """Frequency and device spectra (V^2/Hz) from an ASCII raw file of a noise plot."""
    vectors = read_raw(path)
    if "frequency" not in vectors:
        raise SpiceOutputError(f"{path}: no frequency in the noise plot")
    return vectors["frequency"], device_spectra(vectors), vectors["onoise_spectrum"]


def read_figures(text, names):
    """Values echoed as 'name = number' in an ngspice log."""
    found = {}
    for line in text.splitlines():
        name, sign, value = line.partition("=")
        name = name.strip()
        if sign and name in names:
            try:
                found[name] = float(value.strip())
            except ValueError as error:
                raise SpiceOutputError(f"{name} has no number: {line.strip()!r}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceOutputError(f"the log lacks {', '.join(missing)}")
    return found


def edge_slopes(time, value, level, band):
    """Slopes (V/s) of the rising and falling edges through level, each over level +- band."""
    low_rise, low_fall = edges.crossings(time, value, level - band, band / 4)
    high_rise, high_fall = edges.crossings(time, value, level + band, band / 4)
    rising, falling = [], []
    for start in low_rise:
        later = high_rise[high_rise > start]
        if later.size and not np.any((low_rise > start) & (low_rise < later[0])):
            rising.append(2 * band / (later[0] - start))
    for start in high_fall:
        later = low_fall[low_fall > start]
        if later.size and not np.any((high_fall > start) & (high_fall < later[0])):
            falling.append(2 * band / (later[0] - start))
    if not rising or not falling:
        raise edges.MeasurementError(f"no whole rising and falling edge through {level:.3f} V")
    return np.array(rising), np.array(falling)


def slope_factor(rising, falling):
    """Mean of 1/slope^2 over the rising and the falling edges, each kind weighted alike."""
    return 0.5 * (np.mean(1 / rising ** 2) + np.mean(1 / falling ** 2))


# DECKS

def noise_control(output, source, start, raw):
    # After destroy all the spectra of the next noise run are plot noise1 again.
    return "\n".join([
        "destroy all",
        f"noise {output} {source} dec {POINTS_PER_DECADE} {start:.6g} {TOP_FREQUENCY:.6g} 1",
        "setplot noise1",
        f"write {raw} all",
    ])


def crystal_deck(env, code):
    """Oscillator group at the code on the pins, arm removed, probed across the pins."""
    return "\n".join([
        env.preamble(f"crystal pins at code {code}", OPTIONS),
        "vsupply vdd 0 {vdd}",
        PINS,
        code_sources(code, env.vdd),
        OSCILLATOR_GROUP,
        ".control",
        "set sqrnoise",
        "set filetype=ascii",
        "op",
        "let driver_level = v(outp)",
        'echo "driver_level = $&driver_level"',
        "destroy all",
        f"ac lin 1 {FREQUENCY} {FREQUENCY}",
        "let pins = v(xtal_p) - v(xtal_n)",
        "let pins_real = real(pins)",
        "let pins_imag = imag(pins)",
        'echo "pins_real = $&pins_real"',
        'echo "pins_imag = $&pins_imag"',
        "destroy all",
        f"noise v(xtal_p, xtal_n) itest lin 1 {FREQUENCY} {FREQUENCY} 1",
        "write crystal.raw all",
        ".endc",
        ".end",
    ])


def whole_circuit(env, code, title):
    return [
        env.preamble(title, OPTIONS),
        "vsupply vdd 0 {vdd}",
        PINS,
        code_sources(code, env.vdd),
        f"venable enable_drive 0 {env.vdd}",
        TOP_CELL,
    ]


def comparator(pair):
    return f"xdut.xclock.xlimiter{pair}.oa"


def probe():
    """Noiseless sum of the comparator outputs, with weights that the deck sets at run time."""
    lines = [
        "* PROBE",
        "* Controlled sources read the comparator outputs and load nothing. Each pair enters over",
        "* its own gain from the pins, so the carriers add in phase and the sum's noise near f0 is",
        "* the pairs' mean phase error. probe_quad turns its currents by -90 degrees at f0, which",
        "* gives the weights' imaginary parts.",
        "rprobe_real probe_real 0 1 noisy=0",
        f"cprobe_quad probe_quad 0 {1 / (2 * math.pi * FREQUENCY):.9g}",
        "rprobe_quad probe_quad 0 1e12 noisy=0",
    ]
    for pair in range(PAIRS):
        lines += [f"gprobe_real{pair} 0 probe_real {comparator(pair)} 0 0",
                  f"gprobe_quad{pair} 0 probe_quad {comparator(pair)} 0 0"]
    return lines


def path_deck(env, code):
    """The whole circuit at the code, en high, arm removed: each pair's gains from the pins, the
    pairs' mean noise near f0 through the probe, and pair 0's comparator noise over the band."""
    lines = whole_circuit(env, code, f"signal path at code {code}") + probe() + [
        ".control",
        "set sqrnoise",
        "set filetype=ascii",
        f"ac lin 1 {FREQUENCY} {FREQUENCY}",
        "let pins = v(xtal_p) - v(xtal_n)",
        "let impedance = mag(pins)",
        'echo "impedance = $&impedance"',
    ]
    for pair in range(PAIRS):
        lines += [
            f"let gain = v({comparator(pair)}) / pins",
            f"let tap = mag((v(xdut.xclock.p{pair}) - v(xdut.xclock.p{pair + PAIRS})) / pins)",
            "let gain_real = real(gain)",
            "let gain_imag = imag(gain)",
            f'echo "gain_real{pair} = $&gain_real"',
            f'echo "gain_imag{pair} = $&gain_imag"',
            f'echo "tap_gain{pair} = $&tap"',
            "let weight_real = real(1 / gain)",
            "let weight_imag = imag(1 / gain)",
            f"alter gprobe_real{pair} gain = weight_real",
            f"alter gprobe_quad{pair} gain = weight_imag",
        ]
    lines += [
        "destroy all",
        f"noise v(probe_real, probe_quad) itest lin 1 {FREQUENCY} {FREQUENCY} 1",
        "write carrier.raw all",
        noise_control(f"v({comparator(0)})", "itest", FREQUENCY, "path.raw"),
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def static_inputs():
    """Every combiner input but l0 and l8 held through 1 kOhm: l1..l7 low, l9..l15 high."""
    lines = []
    for pair in range(1, PAIRS):
        lines.append(f"rstatic{pair} low l{pair} 1k")
        lines.append(f"rstatic{pair + PAIRS} high l{pair + PAIRS} 1k")
    return lines


def wires():
    return [f"cwire_l{index} l{index} 0 8f" for index in range(2 * PAIRS)]


def combiner_deck(env):
    """Combiner with l0 and l8 both at mid-rail, the balanced point where the complementary
    outputs of every XOR level cross.

    Each XOR's pass gates feed back onto the node that drives them, so near a crossing the tree
    has several DC solutions and a search on the inputs jumps between them. Only the balanced
    point puts every level at its crossing at once.
    """
    vdd = env.vdd
    inputs = " ".join(f"l{index}" for index in range(2 * PAIRS))
    lines = [
        env.preamble("combiner at its balanced point", OPTIONS),
        "vsupply vdd 0 {vdd}",
        f"venable enable_drive 0 {vdd}",
        "renable enable_drive en 1k",
        "vlow low 0 0",
        f"vhigh high 0 {vdd}",
        f"vselect select 0 dc {vdd / 2} ac 1",
        "rselect select l0 1k",
        "rcomplement select l8 1k",
        *static_inputs(),
        *wires(),
        f"xcombiner {inputs} en run clk_out vdd 0 combiner",
        "cclock clk_out 0 50f",
        ".control",
        "set sqrnoise",
        "set filetype=ascii",
        "op",
    ]
    for level, (node, mate, _, _) in LEVELS.items():
        lines += [f"let balance_{level} = v(xcombiner.{node}) - v(xcombiner.{mate})",
                  f'echo "balance_{level} = $&balance_{level}"']
    for level, (node, mate, _, _) in LEVELS.items():
        lines.append(noise_control(f"v(xcombiner.{node}, xcombiner.{mate})", "vselect",
                                   2 * FREQUENCY, f"level_{level}.raw"))
    lines += [".endc", ".end"]
    return "\n".join(lines)


def edge_deck(env, tap_level, tap_amplitude):
    """A mate pair of limiters on antiphase taps into the combiner, run for the edge slopes,
    then the pair's gated stage at its operating point for its noise."""
    period = 1 / FREQUENCY
    inputs = " ".join(f"l{index}" for index in range(2 * PAIRS))
    saves = [f"v(xcombiner.{node})" for pair in LEVELS.values() for node in pair[:2]]
    saves += ["v(xlimiter0.ya)"]
    return "\n".join([
        env.preamble("limiter pair and combiner edges", OPTIONS),
        "vsupply vdd 0 {vdd}",
        f"venable enable_drive 0 {env.vdd}",
        "renable enable_drive en 1k",
        "vlow low 0 0",
        f"vhigh high 0 {env.vdd}",
        "* Each tap starts at its zero crossing, so the coupling capacitors start at their bias.",
        f"vtap0 source0 0 dc {tap_level:.6g} ac 1 sin({tap_level:.6g} {tap_amplitude:.6g} {FREQUENCY} 0 0 0)",
        f"vtap8 source8 0 dc {tap_level:.6g} sin({tap_level:.6g} {-tap_amplitude:.6g} {FREQUENCY} 0 0 0)",
        f"rtap0 source0 p0 {TAP_RESISTANCE}",
        f"rtap8 source8 p8 {TAP_RESISTANCE}",
        "cwire_p0 p0 0 5f",
        "cwire_p8 p8 0 5f",
        "xlimiter0 p0 p8 l0 l8 run vdd 0 limiter",
        settle.loop_start("", env.vdd, pairs=1),
        *static_inputs(),
        *wires(),
        f"xcombiner {inputs} en run clk_out vdd 0 combiner",
        "cclock clk_out 0 50f",
        ".control",
        "set sqrnoise",
        "set filetype=ascii",
        f"tran 5p {EDGE_PERIODS * period:.6g} 0 {EDGE_STEP}",
        f"write edges.raw {' '.join(saves)}",
        "destroy all",
        noise_control("v(xlimiter0.ya)", "vtap0", FREQUENCY, "gated.raw"),
        ".endc",
        ".end",
    ])


# PARTS

def crystal_part(env, code, temperature):
    log = env.run("crystal", crystal_deck(env, code))
    figures = read_figures(log, ["pins_real", "pins_imag", "driver_level"])
    impedance = complex(figures["pins_real"], figures["pins_imag"])
    vectors = read_raw(env.folder / "crystal.raw")
    device_spectra(vectors)
    pins_noise = float(vectors["onoise_spectrum"][0])

    # Flicker corner of the core's transistors, from their 1/f and channel parts at the pins.
    flicker = sum(float(vectors[name][0]) for name in vectors
                  if name.startswith("onoise.m.xcore.") and name.endswith(".1overf"))
    thermal = sum(float(vectors[name][0]) for name in vectors
                  if name.startswith("onoise.m.xcore.") and name.endswith(".id"))
    if not thermal > 0:
        raise SpiceOutputError("crystal.raw holds no channel noise of the core")
    flicker_corner = FREQUENCY * flicker / thermal

    # The load across the pins is capacitive, and the arm's reactance matches it at f0.
    reactance = -impedance.imag
    if not reactance > 0:
        raise edges.MeasurementError(f"the pins' load reads {impedance:.1f} ohm, not capacitive")
    load_capacitance = 1 / (2 * math.pi * FREQUENCY * reactance)
    carrier = math.sqrt((1 / CMOTIONAL + 1 / load_capacitance) / LMOTIONAL) / (2 * math.pi)
    current = TARGET_AMPLITUDE / math.sqrt(2) / abs(complex(RMOTIONAL, reactance))
    power = RMOTIONAL * current ** 2
    loaded_q = 2 * math.pi * carrier * LMOTIONAL / RMOTIONAL
    noise_factor = 1 + pins_noise / (4 * BOLTZMANN * temperature * RMOTIONAL)

    level = leeson(OFFSET, carrier, noise_factor, power, loaded_q, reactance, RMOTIONAL,
                   flicker_corner, temperature)
    print(f"core_rneg_ohm = {impedance.real:.2f}")
    print(f"load_pf = {1e12 * load_capacitance:.3f}")
    print(f"carrier_mhz = {1e-6 * carrier:.4f}")
    print(f"arm_power_uw = {1e6 * power:.3f}")
    print(f"loaded_q = {loaded_q:.0f}")
    print(f"noise_factor_db = {10 * math.log10(noise_factor):.2f}")
    print(f"flicker_corner_khz = {1e-3 * flicker_corner:.1f}")
    # The polyphase passes the followers' level to the taps, because the limiters are ac-coupled.
    return level + 20 * math.log10(MULTIPLE), figures["driver_level"]


def sampled_part(spectrum, frequency, toggle, slope, instances):
    """Phase noise of clk_out from one node's noise, sampled at its crossings."""
    at_toggle = power_law(frequency, spectrum, toggle)
    above = integrate_density(frequency, spectrum, 2 * toggle)
    density = timing_density(at_toggle, above, toggle, slope) / instances
    return phase_noise(density, MULTIPLE * FREQUENCY)


def path_part(env, code):
    log = env.run("path", path_deck(env, code))
    names = [f"{kind}{pair}" for pair in range(PAIRS) for kind in ("gain_real", "gain_imag", "tap_gain")]
    figures = read_figures(log, names + ["impedance"])
    gains = np.array([complex(figures[f"gain_real{pair}"], figures[f"gain_imag{pair}"])
                      for pair in range(PAIRS)])

    # The probe's carrier must be the number of pairs times the pins', which only weights with
    # the right phases give.
    vectors = read_raw(env.folder / "carrier.raw")
    carrier = grouped(device_spectra(vectors), PATH_GROUPS)
    if "inoise_spectrum" not in vectors or not vectors["inoise_spectrum"][0] > 0:
        raise SpiceOutputError("carrier.raw has no input-referred noise")
    reading = math.sqrt(vectors["onoise_spectrum"][0] / vectors["inoise_spectrum"][0]) / figures["impedance"]
    if abs(reading - PAIRS) > 0.01 * PAIRS:
        raise edges.MeasurementError(f"the probe's carrier reads {reading:.3f} times the pins', not {PAIRS}")
    frequency, devices, _ = read_noise(env.folder / "path.raw")
    groups = grouped(devices, PATH_GROUPS)

    # The eight pairs' edges interleave, so the timing error of clk_out near its carrier is the
    # mean over the pairs. Near f0 the probe gives that mean, with the noise that pairs share
    # counted in full. The noise folded from the higher odd multiples is taken from pair 0 and
    # counted as independent between pairs, at an eighth of one pair's, each over its own slope.
    pins_slope = 2 * math.pi * FREQUENCY * TARGET_AMPLITUDE
    slopes = np.abs(gains) * pins_slope
    factor = float(np.mean(1 / slopes ** 2))
    parts = {}
    for name, spectrum in groups.items():
        folded = integrate_density(frequency, spectrum, 2 * FREQUENCY)
        density = timing_density(0.0, folded, FREQUENCY, factor) / PAIRS
        # The core's noise near the carrier is the crystal part's.
        if name != "core":
            density += timing_density(float(carrier[name][0]), 0.0, FREQUENCY,
                                      1 / (PAIRS * pins_slope) ** 2)
        parts[name] = phase_noise(density, MULTIPLE * FREQUENCY)
    _, weakest = edges.smallest({pair: figures[f"tap_gain{pair}"] for pair in range(PAIRS)})
    tap_amplitude = 0.5 * weakest * TARGET_AMPLITUDE
    print(f"tap_min_mv = {1e3 * tap_amplitude:.2f}")
    print(f"comparator_slope_min_v_per_ns = {1e-9 * slopes.min():.3f}")
    return parts, tap_amplitude


def combiner_part(env, log, time, trace):
    """Each XOR level's own noise across its output pair at the balanced point, over the slope
    of the pair's difference."""
    balance = read_figures(log, [f"balance_{level}" for level in LEVELS])
    for level, (node, mate, _, _) in LEVELS.items():
        if abs(balance[f"balance_{level}"]) > BALANCE:
            raise edges.MeasurementError(f"the combiner's {node} and {mate} are"
                                         f" {balance[f'balance_{level}']:.3f} V apart at the balanced point")
    parts = []
    earlier = {"x0_90": [], "xab": FIRST_LEVEL, "xef": FIRST_LEVEL + SECOND_LEVEL}
    for level, (node, mate, instances, rate) in LEVELS.items():
        frequency, devices, _ = read_noise(env.folder / f"level_{level}.raw")
        groups = grouped(devices, [("earlier", "xcombiner." + prefix) for prefix in earlier[level]]
                         + [("combiner", "xcombiner."), ("bench", "")])
        difference = trace[f"v(xcombiner.{node})"] - trace[f"v(xcombiner.{mate})"]
        rising, falling = edge_slopes(time, difference, 0.0, 0.1 * env.vdd)
        parts.append(sampled_part(groups["combiner"], frequency, rate * FREQUENCY,
                                  slope_factor(rising, falling), instances))
    return parts


def gated_part(env, time, trace):
    """The limiter's gated NAND at its operating point, its noise turned into time at the output
    inverter's trip."""
    frequency, devices, _ = read_noise(env.folder / "gated.raw")
    groups = grouped(devices, [("gated", "xlimiter0." + prefix) for prefix in GATED] + [("other", "")])
    # The comparator's balance level need not sit at the NAND's trip, so the operating point can
    # hold ya near a rail. The slopes are taken where the output inverter switches.
    rising, falling = edge_slopes(time, trace["v(xlimiter0.ya)"], 0.5 * env.vdd, 0.1 * env.vdd)
    return sampled_part(groups["gated"], frequency, FREQUENCY, slope_factor(rising, falling), PAIRS)


def main():
    env = Environment()
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError) as error:
        raise SystemExit("SIGNOFF_TEMP is not set to a number: run this bench through signoff") from error
    print("phase noise is estimated from .noise at operating points that stand for the crossings,"
          " not from a periodic noise analysis")

    code, _, _ = pick_code(env, TARGET_AMPLITUDE)
    print(f"code = {code}")
    crystal, tap_level = crystal_part(env, code, temperature)
    path, tap_amplitude = path_part(env, code)

    combiner_log = env.run("combiner", combiner_deck(env))
    env.run("edges", edge_deck(env, tap_level, tap_amplitude))
    data = read_raw(env.folder / "edges.raw")
    time, keep = unique_time(data["time"])
    window = time >= 1 / FREQUENCY
    trace = {name: values[keep][window] for name, values in data.items()}
    time = time[window]

    gated = gated_part(env, time, trace)
    limiter = decibel_sum([path["limiter"], gated])
    combiner = decibel_sum([path["combiner"], *combiner_part(env, combiner_log, time, trace)])
    parts = {
        "crystal": crystal,
        "core": path["core"],
        "driver": path["driver"],
        "filter": path["filter"],
        "limiter": limiter,
        "combiner": combiner,
    }
    for name, level in parts.items():
        print(f"pn_{name}_dbc = {level:.2f}")
    print(f"pn_100k_dbc = {decibel_sum(parts.values()):.2f}")
    print(f"pn_gated_dbc = {gated:.2f}")
    print(f"noise bench CPU time {env.cpu_seconds:.0f} s at {env.corner}")


if __name__ == "__main__":
    main()
