import math
from pathlib import Path

import numpy as np
import pytest

from scripts.edges import MeasurementError
from scripts.noise_bench import (PATH_GROUPS, edge_slopes, grouped, integrate_density,
                                 leeson, phase_noise, read_figures, read_noise, slope_factor,
                                 timing_density)
from scripts.rawfile import SpiceOutputError

CASE = Path(__file__).parent / "cases" / "noise_plot.txt"


# LEESON

def test_leeson_known_case():
    # 10 log10(2 * 10 * 1.380649e-23 * 300 / 1 mW * ((50 MHz / (2 * 50000 * 1 kHz))^2 + (10 / 1000)^2))
    level = leeson(offset=1e3, carrier=50e6, noise_factor=10, power=1e-3, loaded_q=50000,
                   load_reactance=1000, esr=10, flicker_corner=0, temperature=300)
    assert level == pytest.approx(-166.84, abs=0.1)


def test_leeson_falls_20_db_a_decade_inside_the_crystal_band():
    close = leeson(100, 50e6, 10, 1e-3, 50000, 1e6, 10, 0, 300)
    far = leeson(1e3, 50e6, 10, 1e-3, 50000, 1e6, 10, 0, 300)
    assert close - far == pytest.approx(20.0, abs=0.1)


def test_leeson_flicker_corner_at_the_offset_adds_3_db():
    white = leeson(1e5, 50e6, 10, 1e-3, 50000, 800, 8.4, 0, 300)
    flicker = leeson(1e5, 50e6, 10, 1e-3, 50000, 800, 8.4, 1e5, 300)
    assert flicker - white == pytest.approx(10 * math.log10(2), abs=0.01)


def test_leeson_floor_follows_the_pins_noise_over_their_carrier():
    # far outside the crystal's band, L = 4 F k T rmotional / (2 Vrms^2), Vrms = Irms X
    power, esr, reactance = 4e-6, 8.4, 800.0
    level = leeson(1e8, 50e6, 20, power, 50000, reactance, esr, 0, 300)
    pins = math.sqrt(power / esr) * reactance
    expected = 10 * math.log10(4 * 20 * 1.380649e-23 * 300 * esr / (2 * pins ** 2))
    assert level == pytest.approx(expected, abs=0.05)


# JITTER TO PHASE NOISE

def test_white_jitter_known_answer():
    # 1 ps rms on every edge of 400 MHz: (2 pi 400 MHz)^2 (1 ps)^2 / 800 MHz = -141.03 dBc/Hz
    density = 2 * (1e-12) ** 2 / 800e6
    assert phase_noise(density, 400e6) == pytest.approx(-141.03, abs=0.1)


def test_jittered_square_wave_sidebands():
    frequency, sigma, count = 400e6, 2e-12, 8192
    rng = np.random.default_rng(7)
    nominal = np.arange(count) / (2 * frequency)
    times = nominal + rng.normal(0, sigma, count)
    heights = np.where(np.arange(count) % 2 == 0, 1.0, -1.0)
    length = count / (2 * frequency)

    def line(where):
        return np.abs(np.sum(heights * np.exp(-2j * np.pi * where * times)) / where) ** 2

    carrier = line(frequency)
    bins = [line(frequency + index / length) for index in range(5, 400)]
    measured = 10 * math.log10(np.mean(bins) / carrier * length)
    assert measured == pytest.approx(phase_noise(2 * sigma ** 2 / (2 * frequency), frequency), abs=0.5)


def test_folded_white_noise_matches_its_rms_over_the_slope():
    # 1 mV rms of white noise over 10 GHz at 0.1 V/ns is 10 ps on every edge
    density, band, toggle, slope = 1e-16, 1e10, 50e6, 1e8
    folded = timing_density(density, density * (band - 2 * toggle), toggle, 1 / slope ** 2)
    sigma = math.sqrt(density * band) / slope
    assert folded == pytest.approx(2 * sigma ** 2 / (2 * toggle), rel=1e-9)


def test_phase_noise_refuses_no_noise():
    with pytest.raises(MeasurementError):
        phase_noise(0.0, 400e6)


# SPECTRA

def test_integral_of_a_power_law():
    frequency = np.array([1.0, 10.0, 100.0])
    assert integrate_density(frequency, frequency ** -2, 1.0) == pytest.approx(0.99, rel=1e-9)
    assert integrate_density(frequency, frequency ** -2, 2.0) == pytest.approx(0.49, rel=1e-9)
    assert integrate_density(frequency, 1 / frequency, 1.0) == pytest.approx(math.log(100), rel=1e-9)
    assert integrate_density(frequency, np.full(3, 3.0), 10.0) == pytest.approx(270.0, rel=1e-9)


def test_integral_outside_the_sweep_fails():
    with pytest.raises(MeasurementError):
        integrate_density(np.array([1.0, 10.0]), np.array([1.0, 1.0]), 0.5)


# NGSPICE OUTPUT

def test_noise_plot_keeps_device_totals():
    frequency, devices, total = read_noise(CASE)
    assert list(frequency) == [49.9e6, 99.8e6]
    assert sorted(devices) == ["renable", "xdut.xclock.xfilter.x12.rbody",
                               "xdut.xclock.xlimiter0.xn1.msky130_fd_pr__nfet_01v8_lvt"]
    groups = grouped(devices, PATH_GROUPS)
    assert groups["limiter"][0] == pytest.approx(3e-12)
    assert groups["filter"][0] == pytest.approx(2e-12)
    assert groups["core"][0] == pytest.approx(1e-13)
    assert total[1] == pytest.approx(2.025e-12)


def test_missing_noise_plot_fails(tmp_path):
    with pytest.raises(SpiceOutputError):
        read_noise(tmp_path / "path.raw")


def test_cut_noise_plot_fails(tmp_path):
    lines = CASE.read_text().splitlines()
    cut = tmp_path / "cut.raw"
    cut.write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(SpiceOutputError):
        read_noise(cut)


def test_noise_plot_whose_parts_do_not_add_up_fails(tmp_path):
    text = CASE.read_text().replace("\t5.100000000000000e-12", "\t6.100000000000000e-12")
    wrong = tmp_path / "wrong.raw"
    wrong.write_text(text)
    with pytest.raises(SpiceOutputError, match="add up"):
        read_noise(wrong)


def test_noise_plot_without_output_spectrum_fails(tmp_path):
    text = CASE.read_text().replace("onoise_spectrum", "inoise_total")
    wrong = tmp_path / "wrong.raw"
    wrong.write_text(text)
    with pytest.raises(SpiceOutputError, match="onoise_spectrum"):
        read_noise(wrong)


def test_device_outside_every_group_fails():
    with pytest.raises(SpiceOutputError):
        grouped({"xdut.xcore.xmn1": np.ones(2)}, [("driver", "xdut.xclock.xdriver.")])


def test_echoed_figures():
    log = "Circuit: x\npins_real = -61.5797\npins_imag = -794.822\n"
    assert read_figures(log, ["pins_real", "pins_imag"]) == {"pins_real": -61.5797,
                                                             "pins_imag": -794.822}
    with pytest.raises(SpiceOutputError):
        read_figures(log, ["pins_real", "driver_level"])
    # a vector that ngspice could not find echoes an empty value
    with pytest.raises(SpiceOutputError):
        read_figures("pins_real = \n", ["pins_real"])


# EDGES

def trapezoid(rise, fall, vdd=1.8, period=10e-9, periods=3, step=1e-12):
    time = np.arange(0, periods * period, step)
    phase = time % period
    high = period / 2
    value = np.clip(phase * rise, 0, vdd)
    falling = phase >= high
    value[falling] = np.clip(vdd - (phase[falling] - high) * fall, 0, vdd)
    return time, value


@pytest.mark.parametrize("rise, fall", [(20e9, 40e9), (40e9, 20e9)])
def test_edge_slopes_keep_rise_and_fall_apart(rise, fall):
    time, value = trapezoid(rise, fall)
    rising, falling = edge_slopes(time, value, 0.9, 0.18)
    assert np.allclose(rising, rise, rtol=1e-3)
    assert np.allclose(falling, fall, rtol=1e-3)
    assert slope_factor(rising, falling) == pytest.approx(0.5 * (rise ** -2 + fall ** -2), rel=1e-3)


def test_edge_slopes_need_both_edges():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(MeasurementError):
        edge_slopes(time, np.clip(time * 4e9, 0, 1.8), 0.9, 0.18)
