"""Reset bench: gm_search outputs left unknown in and after reset, in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches" / "gm_search_reset.sv", ROOT / "rtl" / "gm_search.sv"]
PHASES = ("unknowns_in_reset", "unknowns_after_release")


class BenchError(RuntimeError):
    """The reset test could not run or its output could not be read."""


def read_unknowns(log):
    """Unknown output bits of each phase, from the simulation's printed lines."""
    counts = {}
    for phase in PHASES:
        values = re.findall(rf"^{phase} = (.*)$", log, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"{phase} is printed {len(values)} times, not once")
        if not re.fullmatch(r"\d+", values[0].strip()):
            raise BenchError(f"{phase} is not a count: {values[0]!r}")
        counts[phase] = int(values[0])
    return counts


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def simulate(folder):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "gm_search_reset.vvp"

    # Sources go bench first so that gm_search takes the bench's timescale.
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-s", "gm_search_reset",
         "-o", str(image), *map(str, SOURCES)],
        capture_output=True, text=True)
    print(compiled.stdout + compiled.stderr, end="")
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed (exit {compiled.returncode})")

    run = subprocess.run([tool("vvp"), "-n", str(image)], cwd=folder,
                         capture_output=True, text=True)
    (folder / "gm_search_reset.log").write_text(run.stdout + run.stderr)
    print(run.stdout + run.stderr, end="")
    if run.returncode != 0:
        raise BenchError(f"vvp failed (exit {run.returncode})")
    return run.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    try:
        counts = read_unknowns(simulate(folder))
    except (BenchError, OSError) as error:
        print(f"reset bench failed: {error}", file=sys.stderr)
        return 1
    print(f"unknowns = {sum(counts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
