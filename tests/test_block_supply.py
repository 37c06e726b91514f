from pathlib import Path

import numpy as np
import pytest

from scripts import block_supply
from scripts.edges import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 20.04e-9

TOP = """* small top cell
.subckt chip xtal_p xtal_n en clk_out vdd vss
xbias vdd vss nbias pbias bias
xcore xtal_p xtal_n nbias vdd vss xo_core
xdetector xtal_p xtal_n nbias pbias VDD vss detector
xlimiter_ref xtal_p ref_clk vdd vss limiter_ref
xclock xtal_p xtal_n en clk_out nbias pbias vdd vss chip_clock
cwire nbias vss 20f
.ends chip

.subckt chip_clock xtal_p xtal_n en clk_out nbias pbias vdd vss
xdriver xtal_p xtal_n outp outn nbias pbias vdd vss driver
xfilter outp outn p0 p1 p2 p3 vss polyphase
xlimiter0 p0 p2 l0 la en vdd vss limiter coupling=3.89 shunt=2.32
xlimiter1 p1 p3 l1 lb en vdd vss limiter
xcombiner l0 l1 la lb en
+ clk_out vdd vss combiner
.ends chip_clock

.subckt unused a vdd
r1 a vdd 1k
.ends unused
"""


def instance_line(text, name):
    return next(line for line in text.splitlines() if line.split()[:1] == [name])


INSTANCES = {"xbias": "bias", "xcore": "core", "xdetector": "bias", "xlimiter_ref": "bias",
             "xdriver": "driver", "xlimiter0": "limiters", "xlimiter1": "limiters",
             "xcombiner": "combiner"}


def test_every_block_instance_metered():
    metered = block_supply.metered_copy(TOP, "chip")
    assert metered.name == "chip_metered"
    assert metered.meters == {
        "vmeter_bias": "bias", "vmeter_core": "core", "xclock.vmeter_driver": "driver",
        "xclock.vmeter_limiters": "limiters", "xclock.vmeter_combiner": "combiner"}
    text = metered.text
    for block in block_supply.block_names():
        assert text.splitlines().count(f"vmeter_{block} vdd vdd_{block} 0") == 1
    for element, block in INSTANCES.items():
        tokens = instance_line(text, element).split()
        assert f"vdd_{block}" in tokens
        assert "vdd" not in [token.lower() for token in tokens]
    assert instance_line(text, "xlimiter0").endswith("vss limiter coupling=3.89 shunt=2.32")
    assert instance_line(text, "xcombiner") == (
        "xcombiner l0 l1 la lb en clk_out vdd_combiner vss combiner")


def test_copy_keeps_everything_else():
    text = block_supply.metered_copy(TOP, "chip").text
    assert ".subckt chip_metered xtal_p xtal_n en clk_out vdd vss" in text
    assert ".subckt chip_clock_metered xtal_p xtal_n en clk_out nbias pbias vdd vss" in text
    assert instance_line(text, "xclock").endswith("nbias pbias vdd vss chip_clock_metered")
    assert instance_line(text, "xfilter") == "xfilter outp outn p0 p1 p2 p3 vss polyphase"
    assert "cwire nbias vss 20f" in text
    assert ".subckt chip " not in text and "unused" not in text


def test_limiters_matched_by_subcircuit_not_count():
    pairs = "\n".join(f"xlimiter{k} p{k} p{k + 8} l{k} l{k + 8} en vdd vss limiter bias=300"
                      for k in range(8))
    text = TOP.replace("xlimiter0 p0 p2 l0 la en vdd vss limiter coupling=3.89 shunt=2.32\n"
                       "xlimiter1 p1 p3 l1 lb en vdd vss limiter\n", pairs + "\n")
    metered = block_supply.metered_copy(text, "chip")
    assert [source for source, block in metered.meters.items() if block == "limiters"] == [
        "xclock.vmeter_limiters"]
    for k in range(8):
        assert "vdd_limiters" in instance_line(metered.text, f"xlimiter{k}").split()


@pytest.mark.parametrize("line", [
    "xcore xtal_p xtal_n nbias vdd vss xo_core\n",
    "xlimiter_ref xtal_p ref_clk vdd vss limiter_ref\n",
    "xlimiter0 p0 p2 l0 la en vdd vss limiter coupling=3.89 shunt=2.32\n"
    "xlimiter1 p1 p3 l1 lb en vdd vss limiter\n",
])
def test_missing_block_fails(line):
    with pytest.raises(ValueError):
        block_supply.metered_copy(TOP.replace(line, ""), "chip")


@pytest.mark.parametrize("old, new", [
    ("clk_out vdd vss\nxbias", "clk_out vcc vss\nxbias"),
    ("xdriver xtal_p xtal_n outp outn nbias pbias vdd vss driver",
     "xdriver xtal_p xtal_n outp outn nbias pbias vdd vss driver_fast"),
    ("cwire nbias vss 20f", "cdecouple vdd vss 20f"),
    ("xbias vdd vss nbias pbias bias", "xbias vdd vss vdd pbias bias"),
])
def test_changed_top_cell_fails(old, new):
    assert old in TOP
    with pytest.raises(ValueError):
        block_supply.metered_copy(TOP.replace(old, new), "chip")


def test_unknown_top_cell_fails():
    with pytest.raises(ValueError):
        block_supply.metered_copy(TOP, "chip_top")


def test_project_top_cell_meters_every_block():
    text = (ROOT / "cells" / "eurythm.spice").read_text()
    metered = block_supply.metered_copy(text)
    assert set(metered.meters.values()) == set(block_supply.block_names())
    count = 0
    for line in block_supply.logical_lines(metered.text):
        tokens = line.split()
        if tokens and tokens[0].startswith("x"):
            cell = block_supply.instance(tokens)[1]
            if cell in block_supply.BLOCKS:
                assert f"vdd_{block_supply.BLOCKS[cell]}" in tokens and "vdd" not in tokens
                count += 1
    own = block_supply.subcircuits(text)
    assert count == sum(1 for line in block_supply.logical_lines(text)
                        if line.startswith("x") and "vdd" in line.split()[1:]
                        and block_supply.instance(line.split())[1] not in own)


def window_run():
    """Traces over ten crystal periods: the core ramps, a limiter ripples."""
    time = np.linspace(0, 10 * PERIOD, 4001)
    phase = 2 * np.pi * time / PERIOD
    currents = {
        "core": 1e-3 * time / PERIOD,
        "bias": np.full(time.size, 80e-6),
        "reference": np.full(time.size, 20e-6),
        "driver": 200e-6 + 50e-6 * np.sin(phase),
        "limiter0": np.full(time.size, 100e-6),
        "limiter1": 50e-6 + 40e-6 * np.sin(3 * phase),
        "combiner": np.full(time.size, 30e-6),
    }
    meters = {"core": "core", "bias": "bias", "reference": "bias", "driver": "driver",
              "limiter0": "limiters", "limiter1": "limiters", "combiner": "combiner"}
    return time, sum(currents.values()), currents, meters


def test_block_currents_known():
    time, total, currents, meters = window_run()
    means = block_supply.block_currents(time, total, currents, meters, 2 * PERIOD, 5 * PERIOD)
    assert list(means) == ["core", "bias", "driver", "limiters", "combiner"]
    assert means["core"] == pytest.approx(3.5e-3, rel=1e-6)
    assert means["bias"] == pytest.approx(100e-6, rel=1e-6)
    assert means["driver"] == pytest.approx(200e-6, rel=1e-4)
    assert means["limiters"] == pytest.approx(150e-6, rel=1e-4)
    assert means["combiner"] == pytest.approx(30e-6, rel=1e-6)


def test_block_left_out_or_counted_twice_fails():
    time, total, currents, meters = window_run()
    with pytest.raises(MeasurementError):
        block_supply.block_currents(time, total + 20e-6, currents, meters, 0, 5 * PERIOD)
    twice = dict(meters, again="limiters")
    with pytest.raises(MeasurementError):
        block_supply.block_currents(time, total, dict(currents, again=currents["limiter0"]),
                                    twice, 0, 5 * PERIOD)
    del meters["combiner"]
    with pytest.raises(MeasurementError):
        block_supply.block_currents(time, total - currents["combiner"], currents, meters,
                                    0, 5 * PERIOD)


def test_missing_or_garbled_meter_fails():
    time, total, currents, meters = window_run()
    del currents["driver"]
    with pytest.raises(MeasurementError):
        block_supply.block_currents(time, total, currents, meters, 0, 5 * PERIOD)
    time, total, currents, meters = window_run()
    currents["limiter1"][100] = np.nan
    with pytest.raises(MeasurementError):
        block_supply.block_currents(time, total, currents, meters, 0, 5 * PERIOD)
    currents["limiter1"] = currents["limiter1"][:-3]
    with pytest.raises(MeasurementError):
        block_supply.block_currents(time, total, currents, meters, 0, 5 * PERIOD)
    time, total, currents, meters = window_run()
    with pytest.raises(MeasurementError):
        block_supply.block_currents(time, total, currents, meters, 0, 12 * PERIOD)
