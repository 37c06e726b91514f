"""Running ngspice decks for the command benches."""

import os
import subprocess
from pathlib import Path

from scripts.rawfile import SpiceOutputError, check_log

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


class Environment:
    """What signoff hands a command bench, read from its variables."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.corner = environ.get("SIGNOFF_CORNER", "")
        except KeyError as error:
            raise SystemExit(f"{error.args[0]} is not set: run this bench through signoff") from error
        except ValueError as error:
            raise SystemExit(f"SIGNOFF_VDD is not a number: {error}") from error
        self.root = Path(__file__).resolve().parent.parent
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"{path} does not exist")
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.cpu_seconds = 0.0

    def preamble(self, title, options="reltol=1e-4 klu"):
        """Title, models, cells and the top cell for a deck of this bench."""
        return "\n".join([
            title,
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {self.root / 'cells' / 'eurythm.spice'}",
            f".options {options}",
            "",
        ])

    def run(self, name, text):
        """Run one deck in the bench folder and return its log text."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(text)
        before = os.times()
        result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)],
                                cwd=self.folder, stdin=subprocess.DEVNULL,
                                stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
        after = os.times()
        spent = (after.children_user - before.children_user
                 + after.children_system - before.children_system)
        self.cpu_seconds += spent
        print(f"{name}: {spent:.1f} s CPU")
        if result.returncode != 0:
            raise SpiceOutputError(f"ngspice failed on {deck} (exit {result.returncode}):"
                                   f" {result.stderr.strip()[-400:]}")
        return check_log(log)
