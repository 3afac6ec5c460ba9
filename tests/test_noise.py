import math

import numpy as np
import pytest

from keenspike import noise
from keenspike.bench import BenchError
from keenspike.waveform import WaveformError

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19


def log_grid(start, stop, per_decade):
    points = int(round(per_decade * math.log10(stop / start))) + 1
    return np.logspace(math.log10(start), math.log10(stop), points)


def one_pole(frequency, gain, pole):
    return gain / np.sqrt(1 + (frequency / pole) ** 2)


# FIRST STAGE

def test_flat_density_over_a_band():
    frequency = log_grid(1e3, 1e9, 20)
    density = np.full(frequency.size, 20e-9)
    assert noise.band_power(frequency, density) == pytest.approx(20e-9**2 * (1e9 - 1e3), rel=1e-9)


def test_flicker_density_integrates_to_a_logarithm():
    frequency = log_grid(1e3, 1e9, 20)
    density = np.sqrt(1e-12 / frequency)
    assert noise.band_power(frequency, density) == pytest.approx(1e-12 * math.log(1e6), rel=5e-3)


def test_one_pole_stage_with_white_input_noise():
    frequency = log_grid(1.0, 1e12, 200)
    gain = one_pole(frequency, 12.0, 100e6)
    input_density = np.full(frequency.size, 20e-9)
    output_density = input_density * gain
    band = 100e6 * (math.atan(1e12 / 100e6) - math.atan(1.0 / 100e6))

    assert noise.low_frequency_gain(output_density, input_density) == pytest.approx(12.0, rel=1e-9)
    assert noise.noise_bandwidth(frequency, output_density, input_density) == pytest.approx(band, rel=1e-3)
    assert noise.input_referred_rms(frequency, output_density, input_density) == pytest.approx(
        20e-9 * math.sqrt(band), rel=1e-3)


def test_flat_output_noise_is_referred_by_the_low_frequency_gain():
    # Integrating the input-referred density would count the noise above the pole
    # at the falling gain, many times over.
    frequency = log_grid(1e3, 1e10, 20)
    output_density = np.full(frequency.size, 100e-9)
    input_density = output_density / one_pole(frequency, 10.0, 100e6)
    expected = 100e-9 * math.sqrt(1e10 - 1e3) / 10.0
    assert noise.input_referred_rms(frequency, output_density, input_density) == pytest.approx(expected, rel=1e-6)


def test_gain_must_be_flat_at_the_band_start():
    frequency = log_grid(1e3, 1e9, 20)
    input_density = np.full(frequency.size, 20e-9)
    output_density = input_density * one_pole(frequency, 12.0, 1e3)
    with pytest.raises(ValueError, match="not flat"):
        noise.low_frequency_gain(output_density, input_density)


# NODE

def test_node_capacitance_of_a_plain_capacitor():
    frequency = log_grid(1e5, 1e7, 10)
    capacitance = np.full(frequency.size, 205e-15)
    conductance = np.full(frequency.size, 5e-12)
    assert noise.node_capacitance(frequency, capacitance, conductance) == pytest.approx(205e-15, rel=1e-12)


def test_node_capacitance_that_varies_fails():
    frequency = log_grid(1e5, 1e7, 10)
    capacitance = np.linspace(200e-15, 210e-15, frequency.size)
    with pytest.raises(ValueError, match="varies"):
        noise.node_capacitance(frequency, capacitance, np.zeros(frequency.size))


def test_node_with_a_closed_switch_fails():
    frequency = log_grid(1e5, 1e7, 10)
    capacitance = np.full(frequency.size, 205e-15)
    with pytest.raises(ValueError, match="conducts"):
        noise.node_capacitance(frequency, capacitance, np.full(frequency.size, 1e-3))


# CHARGE

def test_electrons_of_a_voltage_on_a_capacitance():
    assert noise.electrons(1e-3, 1e3 * ELECTRON / 1e-3) == pytest.approx(1000.0, rel=1e-12)


def test_reset_noise_at_one_picofarad_and_300_kelvin():
    assert noise.reset_noise_electrons(1e-12, 26.85) == pytest.approx(401.69, rel=1e-4)
    assert noise.reset_noise_electrons(205e-15, 26.85) == pytest.approx(181.87, rel=1e-4)


def test_reset_noise_takes_celsius():
    ratio = noise.reset_noise_electrons(205e-15, 0.0) / noise.reset_noise_electrons(205e-15, 70.0)
    assert ratio == pytest.approx(math.sqrt(273.15 / 343.15), rel=1e-12)
    with pytest.raises(ValueError):
        noise.reset_noise_electrons(205e-15, -273.15)


def test_root_sum_square():
    assert noise.root_sum_square(300.0, 400.0) == pytest.approx(500.0, rel=1e-12)
    with pytest.raises(ValueError):
        noise.root_sum_square()


def test_percent_of_spike():
    assert noise.percent_of_spike(374_500) == pytest.approx(100.0, rel=1e-4)
    assert noise.percent_of_spike(3745) == pytest.approx(1.0, rel=1e-4)


# GARBLED INPUTS

GRID = [1e3, 1e4, 1e5]
FLAT = [1e-8, 1e-8, 1e-8]


@pytest.mark.parametrize("frequency, density", [
    ([1e3, 1e5, 1e4], FLAT),
    ([1e3, 1e3, 1e5], FLAT),
    ([0.0, 1e4, 1e5], FLAT),
    (GRID, [1e-8, float("nan"), 1e-8]),
    (GRID, [1e-8, 1e-8]),
    (GRID, [1e-8, 0.0, 1e-8]),
    (GRID, [1e-8, -1e-8, 1e-8]),
    ([1e3], [1e-8]),
    ([], []),
    ([GRID, GRID], [FLAT, FLAT]),
])
def test_garbled_spectrum_fails(frequency, density):
    with pytest.raises(ValueError):
        noise.band_power(frequency, density)
    with pytest.raises(ValueError):
        noise.input_referred_rms(frequency, density, density)


@pytest.mark.parametrize("voltage, capacitance", [(0.0, 205e-15), (1e-3, -205e-15), (float("inf"), 205e-15),
                                                  ("many", 205e-15)])
def test_bad_charge_inputs_fail(voltage, capacitance):
    with pytest.raises(ValueError):
        noise.electrons(voltage, capacitance)


# POST

def write_record(path, columns):
    names = list(columns)
    rows = zip(*columns.values())
    text = " " + " ".join(f"{name:<17}" for name in names) + "\n"
    text += "".join(" " + " ".join(f"{value: .10e}" for value in row) + "\n" for row in rows)
    path.write_text(text)


@pytest.fixture
def records(tmp_path, monkeypatch):
    frequency = log_grid(1e3, 1e9, 20)
    write_record(tmp_path / "noise_trip.txt", {"v-sweep": np.linspace(0.45, 0.65, 2001),
                                               "v(fire)": np.zeros(2001)})
    write_record(tmp_path / "noise_density.txt", {"frequency": frequency,
                                                  "onoise_spectrum": np.full(frequency.size, 100e-9),
                                                  "inoise_spectrum": np.full(frequency.size, 10e-9)})
    node = log_grid(1e5, 1e7, 10)
    write_record(tmp_path / "noise_node_trip.txt", {"frequency": node,
                                                    "capacitance": np.full(node.size, 1e3 * ELECTRON / 1e-3),
                                                    "conductance": np.full(node.size, 1e-11)})
    write_record(tmp_path / "noise_node_reset.txt", {"frequency": node,
                                                     "capacitance": np.full(node.size, 1e-12),
                                                     "conductance": np.full(node.size, 1e-11)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "26.85")
    return tmp_path


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_post_figures(records, capsys):
    assert noise.main() == 0
    printed = figures(capsys.readouterr().out)

    # A flat gain of 10 over 1 kHz to 1 GHz, and 1000 electrons a millivolt at the trip.
    trip_uv = 10e-9 * math.sqrt(1e9 - 1e3) * 1e6
    reset = math.sqrt(BOLTZMANN * 300.0 * 1e-12) / ELECTRON
    total = math.hypot(trip_uv, reset)
    assert printed["trip_resolution_mv"] == pytest.approx(0.1, rel=1e-6)
    assert printed["stage_gain"] == pytest.approx(10.0, rel=1e-5)
    assert printed["noise_bandwidth_mhz"] == pytest.approx(1e3 - 1e-3, rel=1e-5)
    assert printed["trip_noise_uv"] == pytest.approx(trip_uv, rel=1e-5)
    assert printed["node_capacitance_trip_ff"] == pytest.approx(160.2176634, rel=1e-5)
    assert printed["node_capacitance_reset_ff"] == pytest.approx(1000.0, rel=1e-5)
    assert printed["trip_noise_e"] == pytest.approx(trip_uv, rel=1e-5)
    assert printed["reset_noise_e"] == pytest.approx(reset, rel=1e-5)
    assert printed["charge_noise_e"] == pytest.approx(total, rel=1e-5)
    assert printed["charge_noise_pct"] == pytest.approx(100 * total * ELECTRON / 60e-15, rel=1e-5)


@pytest.mark.parametrize("name", ["noise_trip.txt", "noise_density.txt", "noise_node_trip.txt",
                                  "noise_node_reset.txt"])
def test_post_missing_record_fails(records, name, capsys):
    (records / name).unlink()
    with pytest.raises(WaveformError, match="no such file"):
        noise.noise()
    assert noise.main() == 1


def test_post_garbled_record_fails(records):
    path = records / "noise_density.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-07", "e-07x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="not a number"):
        noise.noise()


def test_post_renamed_column_fails(records):
    path = records / "noise_density.txt"
    path.write_text(path.read_text().replace("onoise_spectrum", "onoise_total", 1))
    with pytest.raises(WaveformError, match="no column 'onoise_spectrum'"):
        noise.noise()


def test_post_needs_the_temperature(records, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(BenchError):
        noise.noise()
