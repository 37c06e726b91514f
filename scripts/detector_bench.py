"""Detector bench: trip, release and over levels at one corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts.detector_levels import detector_levels  # noqa: E402
from scripts.spice import Environment  # noqa: E402


def main():
    env = Environment()
    levels = detector_levels(env)
    print(f"trip_v = {levels['trip']:.4f}")
    print(f"release_v = {levels['release']:.4f}")
    print(f"over_v = {levels['over']:.4f}")
    print(f"detector bench CPU time {env.cpu_seconds:.0f} s at {env.corner}")


if __name__ == "__main__":
    main()
