import argparse
import csv
import os
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import numpy as np

from keenspike import model, plots

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
PLOT_CORNERS = ("tt", "ss_cold", "ff_hot")
RATE_CURRENTS = (100e-9, 200e-9, 1e-6)

# Where each bench's figures come from.
SOURCES = {
    "spiking": "extracted layout",
    "events": "extracted layout",
    "handshakes": "extracted layout",
    "startup": "extracted layout",
    "leakage": "extracted layout",
    "spread": "extracted layout",
    "trim": "extracted layout, code from the model",
    "drift": "extracted layout, code from the model",
    "cosim": "extracted layout and RTL, against the model's code",
    "model": "model fitted to the extracted layout",
    "model_fit": "model fitted to the extracted layout",
    "hillock_block": "schematic",
    "noise": "estimate from .noise, schematic first stage on the extracted node",
    "controller": "RTL",
    "flow": "routed controller",
    "extracted_events": "extracted layout",
    "wiring": "extracted layout",
    "pixel": "drawn layout",
}

PORTS = [
    ("node", "analog", "sensor electrode and integrating node"),
    ("vreset", "bias", "reset level, 0.29 V under the trip level, from a temperature-stable reference"),
    ("vsource", "bias", "source of the first stage's input, servoed by the array so that the amplifier trips at 0.55 V"),
    ("vbias_amp", "bias", "PMOS gate from the array's 5 uA mirror, sets the first stage's 2.8 uA"),
    ("vbias_oneshot", "bias", "NMOS gate from the array's 3 uA mirror, starves the one-shot"),
    ("trim0 to trim3", "input", "trim code, static, trim3 is the MSB"),
    ("req", "output", "request, active high, four-phase"),
    ("ack", "input", "acknowledge, active high"),
    ("vdd, vss", "supply", "1.2 V (1.14 to 1.26 V)"),
]


# INPUTS

def rows(configuration):
    """Every row of a configuration and the files it includes, in order."""
    data = tomllib.loads(configuration.read_text())
    found = []
    for included in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        found += rows(Path(included))
    return found + data.get("spec", [])


def values(path):
    if not path.is_file():
        raise RuntimeError(f"{path} is missing; run the sign-off first")
    table = defaultdict(list)
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            table[record["row"]].append((record["where"], float(record["value"])))
    return table


def bench_figures(folder, bench, corner):
    log = folder / "spec" / bench / corner / "command.log"
    if not log.is_file():
        raise RuntimeError(f"{log} is missing")
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.MULTILINE)}


def post_figures(folder, bench, corner):
    log = folder / "spec" / bench / corner / "post.log"
    if not log.is_file():
        raise RuntimeError(f"{log} is missing")
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.MULTILINE)}


def noise_table(folder):
    names = ("trip_noise_uv", "trip_noise_e", "reset_noise_e", "charge_noise_e", "charge_noise_pct")
    body = []
    for corner in CORNERS:
        figures = post_figures(folder, "noise", corner)
        missing = [name for name in names if name not in figures]
        if missing:
            raise RuntimeError(f"the noise bench at {corner} printed no {', '.join(missing)}")
        body.append([corner, *(f"{figures[name]:.0f}" for name in names[:-1]), f"{figures[names[-1]]:.2f}"])
    return rst_table(["Corner", "Trip noise (uV rms)", "Trip noise (e rms)", "Reset kT/C (e rms)",
                      "Charge noise (e rms)", "Of 60 fC (%)"], body)


def power_note(folder):
    figures = post_figures(folder, "events", "tt")
    missing = [name for name in ("power_code", "power_charge_fc", "charge_fc") if name not in figures]
    if missing:
        raise RuntimeError(f"the events bench at tt printed no {', '.join(missing)}")
    return (f"The supply power is taken at code {figures['power_code']:.0f}, where the typical "
            f"pixel fires at {figures['power_charge_fc']:.2f} fC, the code nearest 60 fC on the "
            f"extracted layout at tt; code 8 gives {figures['charge_fc']:.2f} fC there.\n")


def model_note(folder):
    worst = []
    for corner in CORNERS:
        figures = bench_figures(folder, "model", corner)
        if "rate_error_worst_code" not in figures or "rate_error_pct" not in figures:
            raise RuntimeError(f"the model bench at {corner} printed no worst code")
        worst.append(f"{figures['rate_error_pct']:.2f}% at code {figures['rate_error_worst_code']:.0f} ({corner})")
    return ("The model rate is compared with the extracted layout at 100 nA at all sixteen trim codes, and "
            "the row gives the largest error: " + ", ".join(worst) + ".\n")


def parameters(figures):
    return model.Parameters(figures["q0_fc"] * 1e-15,
                            tuple(figures[f"dq{bit}_fc"] * 1e-15 for bit in range(model.BITS)),
                            figures["curvature_fc"] * 1e-15, figures["dq12_fc"] * 1e-15,
                            figures["lost_time_ns"] * 1e-9, figures["leakage_pa"] * 1e-12)


def pending(path):
    listed = {}
    for line in path.read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition("  ")
            listed[key.strip()] = reason.strip()
    return listed


# TABLES

def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"exactly {low:g}{unit}" if low == high else f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    return f"at most {high:g}{unit}"


def within(row, value):
    return (row.get("min") is None or value >= row["min"]) and (row.get("max") is None or value <= row["max"])


def corner_of(where):
    return where.split()[0].rstrip(",")


def cell_text(row, found):
    if not found:
        return ""
    numbers = [value for _, value in found]
    if row.get("statistic"):
        return f"{numbers[0]:.4g} ({found[0][0].partition(', ')[2]})"
    text = f"{min(numbers):.4g}" if min(numbers) == max(numbers) else f"{min(numbers):.4g} to {max(numbers):.4g}"
    return text + (f" ({len(numbers)})" if len(numbers) > 1 else "")


def rst_table(header, body, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for record in [header, *body]:
        lines.append(f"   * - {record[0]}")
        lines += [f"     - {cell}" for cell in record[1:]]
    return "\n".join(lines) + "\n"


def results_table(specification, measured, listed, configuration):
    body = []
    for row in specification:
        found = measured.get(row["name"], [])
        bench = row["figure"].split(".")[0]
        by_corner = defaultdict(list)
        for where, value in found:
            # A figure of the drawing itself, such as the area, holds at every corner.
            corner = corner_of(where)
            for one in (CORNERS if corner not in CORNERS else [corner]):
                by_corner[one].append((where, value))
        key = f"{configuration}:spec:{row['name']}"
        if not found:
            status = "not run"
        else:
            status = "met" if all(within(row, value) for _, value in found) else "missed"
        if key in listed:
            status += ", pending"
        if row.get("stretch"):
            status += " (stretch)"
        body.append([row["name"], limit_text(row), *[cell_text(row, by_corner[corner]) for corner in CORNERS],
                     SOURCES.get(bench, bench), status])
    return rst_table(["Row", "Limit", *CORNERS, "Source", "Status"], body)


# PLOTS

def plot_rate(folder, work, path, vdd_by_corner):
    currents = np.logspace(np.log10(10e-12), np.log10(2e-6), 25)
    with plots.figure(path, "Rate against current (generated by keenspike.datasheet)", 3.6) as axes:
        draw_rate(axes, folder, work, currents, vdd_by_corner)


def draw_rate(axes, folder, work, currents, vdd_by_corner):
    for corner in PLOT_CORNERS:
        figures = bench_figures(folder, "model", corner)
        fitted = parameters(figures)
        vdd = vdd_by_corner[corner]
        os.environ["SIGNOFF_DIR"] = str(work)
        # Below twice its leakage the model's rate falls away; the plot starts above it.
        kept = [current for current in currents if current > 2 * fitted.i_leak]
        rates = [model.model_rate(f"curve_{corner}_{index}", fitted, vdd, current, 8)
                 for index, current in enumerate(kept)]
        line, = axes.loglog(kept, rates, label=f"model, {corner}")
        points = [(current, current / (figures[f"charge_code8_{current * 1e9:g}na_fc"] * 1e-15))
                  for current in RATE_CURRENTS]
        axes.loglog(*zip(*points), "o", color=line.get_color(), markersize=4,
                    label=f"extracted layout, {corner}")
    axes.set_xlabel("input current (A)")
    axes.set_ylabel("spike rate at code 8 (Hz)")
    axes.grid(True, which="both", linewidth=0.3)


def plot_dead_time(measured, limit, path):
    by_corner = {corner_of(where): value for where, value in measured.get("dead_time", [])}
    corners = [corner for corner in CORNERS if corner in by_corner]
    title = "Dead time per corner, extracted layout (generated by keenspike.datasheet)"
    with plots.figure(path, title, 2.8) as axes:
        axes.bar(corners, [by_corner[corner] for corner in corners], color="tab:blue")
        axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1, label=f"limit {limit:g} ns")
        axes.set_ylabel("dead time (ns)")


def plot_charge(folder, path):
    codes = np.arange(16)
    with plots.figure(path, "Charge against code, model and extracted layout (dots)") as axes:
        for corner in PLOT_CORNERS:
            figures = bench_figures(folder, "model", corner)
            fitted = parameters(figures)
            charges = [200e-9 / fitted.rate(200e-9, code) * 1e15 for code in codes]
            line, = axes.plot(codes, charges, label=f"model, {corner}")
            points = [(code, figures[f"charge_code{code}_200na_fc"]) for code in codes
                      if f"charge_code{code}_200na_fc" in figures]
            axes.plot(*zip(*points), "o", color=line.get_color(), markersize=4)
        axes.axhspan(58.2, 61.8, color="grey", alpha=0.2, label="60 fC within 3%")
        axes.set_xlabel("trim code")
        axes.set_ylabel("charge per spike at 200 nA (fC)")


# YIELD

def yield_section(path):
    if not path.is_file():
        raise RuntimeError(f"{path} is missing; run make yield first")
    with open(path, newline="") as handle:
        records = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    body, failing = [], []
    for corner in ("tt", "ss_cold", "ff_hot"):
        kept = [record for record in records if record["corner"] == corner]
        met = [record for record in kept if record["met"] == "True"]
        charges = [float(record["charge_fc"]) for record in kept]
        agree = sum(record["code"] == record["search_code"] for record in kept)
        body.append([corner, str(len(kept)), f"{len(met)} ({100 * len(met) / len(kept):.1f}%)",
                     f"{min(charges):.2f} to {max(charges):.2f}", f"{agree} of {len(kept)}"])
        failing += [[corner, record["draw"], record["code"], record["charge_fc"]]
                    for record in kept if record["met"] != "True"]
    text = rst_table(["Corner", "Draws", "Within 3% of 60 fC", "Trimmed charge (fC)",
                      "Controller's code equals the search's"], body)
    if failing:
        text += "\nDraws outside 3% of 60 fC:\n\n" + rst_table(["Corner", "Draw", "Code", "Charge (fC)"], failing)
    else:
        text += "\nNo draw lies outside 3% of 60 fC.\n"
    return text


# DOCUMENT

def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m keenspike.datasheet")
    parser.add_argument("--signoff", type=Path, default=Path("build/signoff/keenspike"))
    parser.add_argument("--layout", type=Path, default=Path("build/signoff/pixel_layout"))
    parser.add_argument("--yield-records", type=Path, default=Path("doc/trim_yield.csv"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args(argv)

    work = Path("build/datasheet")
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("")
    stamp = arguments.signoff.parent / "commit"
    if not stamp.is_file():
        raise RuntimeError(f"{stamp} is missing; make signoff writes the commit it ran on")
    commit = stamp.read_text().strip()

    specification = rows(Path("signoff/keenspike.toml"))
    measured = values(arguments.signoff / "spec" / "values.csv")
    layout_rows = rows(Path("signoff/pixel_layout.toml"))
    layout_measured = values(arguments.layout / "spec" / "values.csv")
    listed = pending(Path("signoff/pending"))
    corners = {corner["name"]: corner for corner in tomllib.loads(
        Path("signoff/keenspike.limits.toml").read_text())["corner"]}
    dead_time_limit = next(row["max"] for row in specification if row["name"] == "dead_time")

    plot_rate(arguments.signoff, work, arguments.out / "datasheet_rate.png",
              {name: corner["vdd"] for name, corner in corners.items()})
    plot_dead_time(measured, dead_time_limit, arguments.out / "datasheet_dead_time.png")
    plot_charge(arguments.signoff, arguments.out / "datasheet_charge.png")

    corner_table = rst_table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Passives"],
                             [[name, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                               corner.get("res", "typical")] for name, corner in corners.items()])
    text = TEMPLATE.format(
        commit=commit,
        ports=rst_table(["Port", "Direction", "Description"], [list(port) for port in PORTS]),
        corners=corner_table,
        results=results_table(specification, measured, listed, "keenspike"),
        power=power_note(arguments.signoff),
        model=model_note(arguments.signoff),
        layout=results_table(layout_rows, layout_measured, listed, "pixel_layout"),
        trim_yield=yield_section(arguments.yield_records),
        noise=noise_table(arguments.signoff),
        pending="\n".join(f"- ``{key}``: {reason}" for key, reason in listed.items()) or "None.",
    )
    (arguments.out / "datasheet.rst").write_text(text)
    print(f"wrote {arguments.out / 'datasheet.rst'} from the sign-off run of commit {commit}")
    return 0


TEMPLATE = """.. Generated by python3 -m keenspike.datasheet (make datasheet); do not edit.

keenspike pixel front end
=========================

keenspike is an integrate-and-fire pixel front end for a direct-electron
detector, in IHP SG13G2 at 1.2 V. The sensor current charges an integrating
node, an axon-hillock amplifier fires at 60 fC a spike, a one-shot resets the
node locally, and a request latch raises an address event on a four-phase
handshake. A 4-bit MIM trim sets the charge per spike, and a SystemVerilog
controller finds the code from a 200 nA reference current.

Every figure below comes from the whole sign-off (``make signoff`` or ``.ci/run``) of
commit {commit}, read from its ``spec/values.csv``, except the trim yield,
which comes from ``make yield`` (the records in ``doc/trim_yield.csv``). Each
row names its source: the extracted layout (capacitance only), the schematic,
the model, the RTL or the routed controller. The spiking bench takes the trip
from a second extracted pixel whose node a source holds and ramps at
0.25 mV/us near the trip (its resolution is printed in mV and in ns at 10 nA),
and its dead time is the worst of 10 nA, 200 nA and 1 uA.

Ports
-----

{ports}
Corners
-------

{corners}
Results
-------

Each cell gives the figure at that corner, or its range and the number of
values where a bench gives several (mismatch samples, temperatures or start-up
cases). A row whose status says
pending is on the sign-off's pending list with its reason (below).

{results}
{power}
{model}
Layout
------

The pixel alone, from ``signoff/pixel_layout.toml``: zero DRC errors and an
LVS match are required there too.

{layout}
Plots
-----

.. figure:: datasheet_rate.png

   Spike rate against input current at code 8: the model (lines) fitted at
   each corner to that corner's extracted-layout runs, and the extracted
   layout's own rates at 100 nA, 200 nA and 1 uA (dots).

.. figure:: datasheet_dead_time.png

   Dead time per corner on the extracted layout, from the node's first crossing
   of the trip until the reset switch is off and the node is within 10 mV of
   its line.

.. figure:: datasheet_charge.png

   Charge per spike at 200 nA against trim code: the model (lines) and the
   extracted layout at the codes that fix the model (dots).

Noise
-----

An estimate from ``.noise``, since ngspice's devices are silent in transient.
The first stage (schematic) is held at its static trip, and its output noise,
integrated from 1 kHz to 10 GHz and divided by its low-frequency gain, gives the
trip's noise in volts; the extracted node's capacitance near the trip turns it
into charge. The reset adds the node's kT/C as the switch opens. Flicker noise
below 1 kHz reads as drift rather than spread, and the sensor's shot noise is
not included.

{noise}
Trim yield
----------

The controller (RTL through d_cosim, a window of 1024 expected spikes) trims
the model over draws whose parameters (base charge, charge per trim group,
curvature, the term for bits 1 and 2, dead time and leakage) follow the mean
and covariance of the trim bench's ten extracted-layout mismatch samples at that
corner (1.2 V and 27 C). The trimmed charge is the model's charge per
spike at 200 nA at the controller's code.

{trim_yield}
.. figure:: trim_yield.png

   Trimmed charge on the model, every draw.

Open items
----------

{pending}
"""


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
