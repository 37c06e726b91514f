"""Datasheet curves from a finished sign-off run of signoff/eurythm.toml."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import edges, spectrum  # noqa: E402
from scripts.rawfile import SpiceOutputError, read_raw, unique_time  # noqa: E402
from scripts.clock_bench import ESR  # noqa: E402
from scripts.search_bench import AMPLITUDES, parse_search  # noqa: E402
from scripts.spur_bench import PERIOD, read_model_edges  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
NOTE = "Made by scripts/datasheet_plots.py from build/signoff/eurythm after signoff run."


def worst_sample(values, row="spur"):
    """Sample number and figure of the smallest value of a sampled row in values.csv rows."""
    found = {}
    for entry in values:
        if entry["row"] != row or "sample" not in entry["where"]:
            continue
        try:
            found[int(entry["where"].split()[-1])] = float(entry["value"])
        except ValueError as error:
            raise edges.MeasurementError(f"unreadable {row} entry {entry}") from error
    if not found:
        raise edges.MeasurementError(f"no samples of {row} in the run's values")
    sample = min(found, key=found.get)
    return sample, found[sample]


def line_levels(rising, falling):
    """Level of each line at 1 to 15 times the crystal frequency, in dB against the carrier."""
    coefficients = spectrum.lines(rising, falling, PERIOD, PERIOD)
    carrier = abs(coefficients[spectrum.CARRIER])
    harmonics = sorted(coefficients)
    return harmonics, [20 * np.log10(max(abs(coefficients[h]), 1e-12) / carrier) for h in harmonics]


def read_table(path):
    """Steady amplitude per code from a search bench log, and its (amplitude, Rneg) points."""
    steady = parse_search(Path(path, "search.log").read_text())["steady"]
    lines = Path(path, "rneg.txt").read_text().split("\n")
    points = {}
    for code, line in enumerate(lines[1:17]):
        fields = [float(field) for field in line.split()[1:]]
        points[code] = list(zip(fields[0::2], fields[1::2]))
    if len(steady) != 16 or len(points) != 16:
        raise SpiceOutputError(f"{path}: the search bench's table is incomplete")
    return steady, points


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/eurythm", type=Path)
    parser.add_argument("--out", default="doc/plots", type=Path)
    options = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    spec = options.run / "spec"
    options.out.mkdir(parents=True, exist_ok=True)
    metadata = {"Description": NOTE}

    # OUTPUT AT WAKE
    data = read_raw(spec / "clock" / "tt" / "clock.raw")
    time, keep = unique_time(data["time"])
    window = (time > 35e-9) & (time < 75e-9)
    figure, axes = plt.subplots(3, 1, figsize=(7, 4.8), sharex=True)
    axes[0].plot(1e9 * time[window], data["v(xtal_p)"][keep][window] - data["v(xtal_n)"][keep][window])
    axes[0].set_ylabel("pins (V)")
    for tap in ("p0", "p4", "p2"):
        axes[1].plot(1e9 * time[window], 1e3 * (data[f"v(xdut.xclock.{tap})"][keep][window]
                     - data[f"v(xdut.xclock.{tap})"][keep][window].mean()), label=tap)
    axes[1].set_ylabel("taps (mV)")
    axes[1].legend(loc="upper right", fontsize=7)
    axes[2].plot(1e9 * time[window], data["v(en)"][keep][window], label="en")
    axes[2].plot(1e9 * time[window], data["v(clk_out)"][keep][window], label="clk_out")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time (ns)")
    axes[2].legend(loc="upper right", fontsize=7)
    axes[0].set_title("Wake at tt, whole circuit, polyphase core extracted (clock bench)")
    figure.tight_layout()
    figure.savefig(options.out / "wake.png", dpi=90, metadata=metadata)
    plt.close(figure)

    # SPUR LINES AT THE WORST SEED
    with open(spec / "values.csv", newline="") as handle:
        sample, csr = worst_sample(list(csv.DictReader(handle)))
    rising, falling = read_model_edges(spec / "spur" / f"tt_sample_{sample}" / "edges.txt")
    harmonics, levels = line_levels(rising, falling)
    figure, axis = plt.subplots(figsize=(7, 3))
    floor = -80
    axis.bar(harmonics, [level - floor for level in levels], bottom=floor,
             color=["C3" if harmonic == 8 else "C0" for harmonic in harmonics])
    axis.axhline(-24, color="k", linestyle="--", linewidth=0.8)
    axis.set_ylim(floor, 5)
    axis.set_xticks(harmonics)
    axis.set_xlabel("line (x crystal frequency)")
    axis.set_ylabel("dBc")
    axis.set_title(f"Output lines at the worst of 20 seeds (seed {sample}, {csr:.1f} dB), model")
    figure.tight_layout()
    figure.savefig(options.out / "spur_lines.png", dpi=90, metadata=metadata)
    plt.close(figure)

    # STEADY AMPLITUDE AND RNEG PER CODE
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        steady, points = read_table(spec / "search" / corner)
        codes = sorted(steady)
        left.plot(codes, [steady[code] for code in codes], marker="o", markersize=3, label=corner)
        if corner != "tt":
            continue
        for grid in AMPLITUDES:
            nearest = [min(points[code], key=lambda point: abs(point[0] - grid)) for code in codes]
            right.plot(codes, [resistance for _, resistance in nearest], marker="o", markersize=3,
                       label=f"{grid:.2f} V")
    right.axhline(ESR, color="k", linestyle="--", linewidth=0.8)
    left.set_xlabel("Gm code")
    left.set_ylabel("steady amplitude (V peak diff.)")
    left.legend(fontsize=7)
    right.set_xlabel("Gm code")
    right.set_ylabel("large-signal Rneg at tt (ohm)")
    right.legend(fontsize=7)
    figure.suptitle("Steady amplitude (model) and Rneg per code (transistors), search bench",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(options.out / "codes.png", dpi=90, metadata=metadata)
    plt.close(figure)


if __name__ == "__main__":
    main()
