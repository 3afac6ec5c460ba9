import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from keenspike import measure, waveform

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "pixel.va"

VDD = 1.2
Q0 = 40.6e-15
DQ = (2.4e-15, 4.8e-15, 9.6e-15, 19.2e-15)
CURVATURE = -0.03e-15
DQ12 = -0.8e-15
T_DEAD = 5e-9
I_LEAK = 50e-12
I_SMOOTH = 1e-12
R_INPUT = 1e3
CARD = (f".model pixel keenspike_pixel q0={Q0:g} dq0={DQ[0]:g} dq1={DQ[1]:g} dq2={DQ[2]:g} dq3={DQ[3]:g}"
        f" curvature={CURVATURE:g} dq12={DQ12:g} t_dead={T_DEAD:g} i_leak={I_LEAK:g} i_smooth={I_SMOOTH:g} r_input={R_INPUT:g} vdd={VDD:g}")

RATE_TOLERANCE = 2e-3
SETTLE_SPIKES = 4  # periods dropped while the time points find the phase grid


# EXPECTED FIGURES

def charge(code):
    both = (code >> 1 & 1) * (code >> 2 & 1)
    return Q0 + sum(DQ[bit] for bit in range(4) if code >> bit & 1) + CURVATURE * code ** 2 + DQ12 * both


def effective_current(current):
    net = np.asarray(current, dtype=float) - I_LEAK
    return np.maximum(net, 0.0) + I_SMOOTH * np.log1p(np.exp(-np.abs(net) / I_SMOOTH))


def rate(current, code):
    effective = effective_current(current)
    return effective / (charge(code) + effective * T_DEAD)


# SIMULATION

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    assert shutil.which("openvaf"), "openvaf is not on the path"
    assert shutil.which("ngspice"), "ngspice is not on the path"
    path = tmp_path_factory.mktemp("model") / "pixel.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(path)], capture_output=True, text=True,
                            timeout=300, stdin=subprocess.DEVNULL)
    assert result.returncode == 0 and path.is_file(), f"openvaf failed:\n{result.stdout}{result.stderr}"
    return path


def trims(code):
    return " ".join("high" if code >> bit & 1 else "0" for bit in range(4))


def simulate(osdi, folder, body, stop, card=CARD, saved=("v(req)",)):
    """Run one deck in folder; returns ngspice's exit code, its output and the saved vectors."""
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    lines = ["model deck", card, f"vhigh high 0 {VDD:g}", *body, f".save {' '.join(saved)}",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {stop / 1000:.6g} {stop:.6g} 0 {stop:.6g}", f"wrdata run.txt {' '.join(saved)}",
             ".endc", ".end"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        return result.returncode, output, None
    return 0, output, waveform.load(folder / "run.txt", ["time", *saved])


def run(osdi, folder, body, stop, **options):
    code, output, data = simulate(osdi, folder, body, stop, **options)
    assert code == 0, f"ngspice failed (exit {code}):\n{output[-3000:]}"
    return data


def rises(data, name="v(req)"):
    return measure.crossings(data["time"], data[name], VDD / 2, "rise")


def measured_rate(edges):
    return 1.0 / measure.mean_period(edges, skip=SETTLE_SPIKES)


def steady_rate(osdi, folder, current, code, spikes, expected):
    """Edges and rate of a run of the given number of spikes at a constant input."""
    data = run(osdi, folder, [f"iinput 0 node {current:g}", f"npixel node {trims(code)} req 0 pixel"],
               (spikes + 0.5) / expected)
    edges = rises(data)
    return edges, measured_rate(edges)


# RATE

@pytest.mark.parametrize("current", [10e-9, 200e-9, 1e-6])
@pytest.mark.parametrize("code", [5, 6, 10])
def test_rate_follows_charge_and_dead_time(osdi, tmp_path, current, code):
    expected = rate(current, code)
    edges, measured = steady_rate(osdi, tmp_path, current, code, 30, expected)
    assert edges.size == 30
    assert measured == pytest.approx(expected, rel=RATE_TOLERANCE)


def test_four_time_points_per_spike(osdi, tmp_path):
    spikes = 200
    expected = rate(200e-9, 8)
    data = run(osdi, tmp_path, ["iinput 0 node 200n", f"npixel node {trims(8)} req 0 pixel"],
               (spikes + 0.5) / expected)

    assert rises(data).size == spikes
    assert data["time"].size / spikes == pytest.approx(4, abs=0.25)


# ONE EDGE PER CYCLE

def test_one_edge_per_whole_cycle_of_phase(osdi, tmp_path):
    # The input ramps from 10 nA to 1 uA, so the rate changes a hundredfold during the run.
    stop = 20.06e-6
    start_current, stop_current = 10e-9, 1e-6
    code = 8
    data = run(osdi, tmp_path, [f"iinput 0 node pwl(0 {start_current:g} {stop:g} {stop_current:g})",
                                f"npixel node {trims(code)} req 0 pixel"], stop)

    time = np.linspace(0.0, stop, 200001)
    current = start_current + (stop_current - start_current) * time / stop
    frequency = rate(current, code)
    phase = np.concatenate([[0.0], np.cumsum(np.diff(time) * (frequency[1:] + frequency[:-1]) / 2)])
    assert 0.2 < phase[-1] % 1 < 0.8, "the run must not end near an edge"

    edges = rises(data)
    assert edges.size == math.floor(phase[-1])
    error = np.interp(edges, time, phase) - np.arange(1, edges.size + 1)
    assert np.all(np.abs(error) < 0.25)
    assert np.all(np.abs(error[SETTLE_SPIKES:]) < 0.02)


# LEAKAGE

@pytest.mark.parametrize("current", [0.0, 40e-12])
def test_no_edge_below_the_leakage(osdi, tmp_path, current):
    data = run(osdi, tmp_path, [f"iinput 0 node {current:g}", f"npixel node {trims(8)} req 0 pixel"], 10e-3)

    assert rises(data).size == 0
    assert np.max(data["v(req)"]) < 0.01 * VDD


@pytest.mark.parametrize("current, expected", [
    (I_LEAK, math.log(2) * I_SMOOTH / charge(8)),
    (60e-12, (60e-12 - I_LEAK) / charge(8)),
])
def test_rate_at_and_just_above_the_leakage(osdi, tmp_path, current, expected):
    edges, measured = steady_rate(osdi, tmp_path, current, 8, 25, expected)
    assert edges.size == 25
    assert measured == pytest.approx(expected, rel=RATE_TOLERANCE)


# CODE CHANGE

def test_code_change_mid_run(osdi, tmp_path):
    current = 200e-9
    before, after = 3, 12
    switch = 30.5 / rate(current, before)
    stop = switch + 30 / rate(current, after)
    sources = []
    for bit in range(4):
        start_level, end_level = (VDD * (code >> bit & 1) for code in (before, after))
        sources.append(f"vtrim{bit} trim{bit} 0 pwl(0 {start_level:g} {switch:.6g} {start_level:g}"
                       f" {switch + 1e-9:.6g} {end_level:g})")
    data = run(osdi, tmp_path, [*sources, f"iinput 0 node {current:g}",
                                "npixel node trim0 trim1 trim2 trim3 req 0 pixel"], stop)

    edges = rises(data)
    assert edges.size == 60
    assert measured_rate(edges[edges < switch]) == pytest.approx(rate(current, before), rel=RATE_TOLERANCE)
    assert measured_rate(edges[edges > switch]) == pytest.approx(rate(current, after), rel=RATE_TOLERANCE)


# PARAMETER CHECKS

@pytest.mark.parametrize("change, message", [
    ("q0=-40.6e-15", "out of bounds"),
    ("dq3=-60e-15", "charge per spike"),
    ("curvature=-0.3e-15", "charge per spike"),
    ("i_smooth=0", "out of bounds"),
])
def test_garbled_parameter_is_refused(osdi, tmp_path, change, message):
    body = ["iinput 0 node 200n", f"npixel node {trims(8)} req 0 pixel"]
    code, output, data = simulate(osdi, tmp_path, body, 1e-6, card=f"{CARD} {change}")

    assert code != 0
    assert message in output
    assert data is None
