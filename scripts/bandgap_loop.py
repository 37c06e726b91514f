"""Bandgap loop bench: phase margin of the detector's reference loop at one corner."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts.edges import MeasurementError  # noqa: E402
from scripts.spice import Environment  # noqa: E402

LOOP = """
vsupply vdd 0 {vdd}
xbias vdd 0 nbias pbias bias
xreference vdd 0 nbias pbias nref vgo vgi detector_reference

* LOOP BREAK
* 1 MH carries the operating point from vgo to vgi and opens the loop for AC, 1 F injects there.
lbreak vgo vgi 1e6
cinject vgi inject 1
vinject inject 0 dc 0 ac 1

* REPLICA LOAD
* A second reference with its mirror gates on vgo gives the opened output the gate load that
* vgi takes away. Its own amplifier output is left to itself.
xreplica vdd 0 nbias pbias nref_replica vspare vgo detector_reference

.control
op
let apart = 1000 * (v(nref_replica) - v(nref))
echo "replica_apart_mv = $&apart"
ac dec 40 100 1g
let loop = -v(vgo) / v(vgi)
let gain = db(loop)
let phase = 180 / pi * cph(loop)
meas ac low_gain_db find gain at=100
meas ac low_phase_deg find phase at=100
meas ac unity_hz when gain=0 fall=1
meas ac unity_phase find phase at=unity_hz
let margin = 180 + unity_phase
echo "loop_gain_db = $&low_gain_db"
echo "low_phase_deg = $&low_phase_deg"
echo "unity_hz = $&unity_hz"
echo "phase_margin_deg = $&margin"
.endc
.end
"""

FIGURES = ("replica_apart_mv", "loop_gain_db", "low_phase_deg", "unity_hz", "phase_margin_deg")


def read_figures(log, names):
    """The last value printed as 'name = number' in an ngspice log, for each name."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if not values:
            raise MeasurementError(f"{name} is missing from the log")
        try:
            found[name] = float(values[-1])
        except ValueError as error:
            raise MeasurementError(f"{name} is not a number: {values[-1]!r}") from error
    return found


def check_loop(figures):
    """Refuse a loop that is not negative feedback at low frequency, or one that barely opens."""
    if abs(figures["low_phase_deg"]) > 30:
        raise MeasurementError(f"loop phase at low frequency is {figures['low_phase_deg']:.1f}"
                               " degrees, so the loop is not negative feedback there")
    if figures["loop_gain_db"] < 20:
        raise MeasurementError(f"loop gain at low frequency is {figures['loop_gain_db']:.1f} dB")
    if abs(figures["replica_apart_mv"]) > 5:
        raise MeasurementError(f"the replica load sits {figures['replica_apart_mv']:.1f} mV apart")


def main():
    env = Environment()
    log = env.run("loop", env.preamble("bandgap loop opened for AC") + LOOP)
    figures = read_figures(log, FIGURES)
    check_loop(figures)
    print(f"loop_gain_db = {figures['loop_gain_db']:.2f}")
    print(f"unity_mhz = {figures['unity_hz'] / 1e6:.4f}")
    print(f"phase_margin_deg = {figures['phase_margin_deg']:.2f}")
    print(f"bandgap loop CPU time {env.cpu_seconds:.1f} s at {env.corner}")


if __name__ == "__main__":
    main()
