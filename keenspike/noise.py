import sys

import numpy as np

from keenspike.bench import BenchError, environment, record, report

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
ZERO_CELSIUS = 273.15
SPIKE_CHARGE = 60e-15
TOLERANCE = 0.01  # spread allowed along a gain or capacitance record


# INPUT CHECKS

def _values(values, name, positive=False):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"{name} must be a list of at least two numbers")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds nan or inf")
    if positive and np.any(array <= 0):
        raise ValueError(f"{name} must be positive")
    return array


def _records(**records):
    arrays = [_values(values, name, positive=True) for name, values in records.items()]
    for name, array in zip(records, arrays):
        if array.size != arrays[0].size:
            raise ValueError(f"{name} has {array.size} points, {arrays[0].size} are needed")
    return arrays


def _spectrum(frequency, **records):
    frequency, *arrays = _records(frequency=frequency, **records)
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must increase")
    return frequency, *arrays


def _trapezoid(x, y):
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2))


# FIRST STAGE

def band_power(frequency, density):
    """Square of a density in V/sqrt(Hz), integrated over the frequency points by trapezoids, in V^2."""
    frequency, density = _spectrum(frequency, density=density)
    return _trapezoid(frequency, density**2)


def low_frequency_gain(output_density, input_density):
    """Gain magnitude at the first point, the output density over the input-referred one.

    The first two points must agree within TOLERANCE, so that the band starts where
    the gain is flat.
    """
    output_density, input_density = _records(output_density=output_density, input_density=input_density)
    gain = output_density[:2] / input_density[:2]
    if abs(gain[1] / gain[0] - 1) > TOLERANCE:
        raise ValueError(f"the gain is not flat at the band's start: {gain[0]:.4g}, then {gain[1]:.4g}")
    return float(gain[0])


def input_referred_rms(frequency, output_density, input_density):
    """Output noise integrated over the band and divided by the low-frequency gain, in V rms."""
    frequency, output_density, input_density = _spectrum(
        frequency, output_density=output_density, input_density=input_density)
    return np.sqrt(band_power(frequency, output_density)) / low_frequency_gain(output_density, input_density)


def noise_bandwidth(frequency, output_density, input_density):
    """Equivalent noise bandwidth of the gain over the band, in Hz."""
    frequency, output_density, input_density = _spectrum(
        frequency, output_density=output_density, input_density=input_density)
    gain = output_density / input_density
    return _trapezoid(frequency, gain**2) / low_frequency_gain(output_density, input_density) ** 2


# NODE

def node_capacitance(frequency, capacitance, conductance):
    """Mean capacitance of a held node's AC record, in F.

    The node must be a plain capacitance: each point within TOLERANCE of the mean,
    and a conductance under TOLERANCE of the susceptance at every frequency. A closed
    reset switch fails the second test.
    """
    frequency, capacitance = _spectrum(frequency, capacitance=capacitance)
    conductance = _values(conductance, "conductance")
    if conductance.size != frequency.size:
        raise ValueError(f"conductance has {conductance.size} points, frequency has {frequency.size}")
    mean = float(np.mean(capacitance))
    if np.any(np.abs(capacitance / mean - 1) > TOLERANCE):
        raise ValueError(f"the node's capacitance varies from {capacitance.min():.4g} to {capacitance.max():.4g} F")
    if np.any(np.abs(conductance) > TOLERANCE * 2 * np.pi * frequency * capacitance):
        raise ValueError(f"the node conducts up to {np.abs(conductance).max():.4g} S")
    return mean


# CHARGE NOISE ESTIMATE

def _positive(value, name):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def electrons(voltage, capacitance):
    """Charge of a voltage on a capacitance, in electrons."""
    return _positive(voltage, "voltage") * _positive(capacitance, "capacitance") / ELECTRON


def reset_noise_electrons(capacitance, temperature):
    """Charge noise sqrt(kTC) that a switch leaves on a capacitance as it opens, in electrons rms.

    The temperature is in degrees Celsius.
    """
    kelvin = _positive(float(temperature) + ZERO_CELSIUS, "absolute temperature")
    return np.sqrt(BOLTZMANN * kelvin * _positive(capacitance, "capacitance")) / ELECTRON


def root_sum_square(*values):
    """Root sum of squares of independent noise figures."""
    if not values:
        raise ValueError("no values to add")
    return float(np.sqrt(sum(_positive(value, "noise") ** 2 for value in values)))


def percent_of_spike(charge_electrons):
    """Charge in electrons as a percentage of the 60 fC a spike."""
    return 100 * _positive(charge_electrons, "charge") * ELECTRON / SPIKE_CHARGE


# BENCH

def held_node(name):
    data = record(name, ["frequency", "capacitance", "conductance"])
    return node_capacitance(data["frequency"], data["capacitance"], data["conductance"])


def noise():
    temperature = float(environment("SIGNOFF_TEMP"))

    sweep = record("noise_trip.txt", ["v-sweep", "v(fire)"])
    report("trip_resolution_mv", float(np.max(np.abs(np.diff(sweep["v-sweep"])))) * 1e3)

    density = record("noise_density.txt", ["frequency", "onoise_spectrum", "inoise_spectrum"])
    frequency = density["frequency"]
    output, input_referred = density["onoise_spectrum"], density["inoise_spectrum"]
    report("stage_gain", low_frequency_gain(output, input_referred))
    report("noise_bandwidth_mhz", noise_bandwidth(frequency, output, input_referred) * 1e-6)
    trip_voltage = input_referred_rms(frequency, output, input_referred)
    report("trip_noise_uv", trip_voltage * 1e6)

    trip_capacitance = held_node("noise_node_trip.txt")
    reset_capacitance = held_node("noise_node_reset.txt")
    report("node_capacitance_trip_ff", trip_capacitance * 1e15)
    report("node_capacitance_reset_ff", reset_capacitance * 1e15)

    trip = electrons(trip_voltage, trip_capacitance)
    reset = reset_noise_electrons(reset_capacitance, temperature)
    total = root_sum_square(trip, reset)
    report("trip_noise_e", trip)
    report("reset_noise_e", reset)
    report("charge_noise_e", total)
    report("charge_noise_pct", percent_of_spike(total))


def main():
    try:
        noise()
    except (BenchError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
