import argparse
import csv
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from keenspike import model, plots, search, waveform

CORNERS = ("tt", "ss_cold", "ff_hot")
SEEDS = {"tt": 101, "ss_cold": 102, "ff_hot": 103}
TARGET_FC = 60.0
TOLERANCE = 0.03
VDD = 1.2  # the trim is specified at 1.2 V and 27 C at every process corner
CONTROLLER_TARGET = 1024
FIGURES = ("q0_fc", "dq0_fc", "dq1_fc", "dq2_fc", "dq3_fc", "curvature_fc", "dq12_fc", "lost_time_ns",
           "leakage_pa")
SCALES = {"q0_fc": 1e-15, "dq0_fc": 1e-15, "dq1_fc": 1e-15, "dq2_fc": 1e-15, "dq3_fc": 1e-15,
          "curvature_fc": 1e-15, "dq12_fc": 1e-15, "lost_time_ns": 1e-9, "leakage_pa": 1e-12}

DECK = """trim yield: controller against the pixel model, {corner} draw {draw}
{card}

* CONTROLLER
* The 50 MHz clock is a digital oscillator; an analog clock source made each run
* twenty times slower, with time points on every clock edge.
vcontrol control 0 1
aclock control clock_d oscillator
.model oscillator d_osc(cntl_array=[0 2] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase=180 rise_delay=10p fall_delay=10p)
vreset_n reset_n 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 95n 0 95.1n {vdd})
vstart start 0 pwl(0 0 135n 0 135.1n {vdd} 155n {vdd} 155.1n 0)
ainputs [reset_n start req] [reset_n_d start_d req_d] controller_in
.model controller_in adc_bridge(in_low={half} in_high={half} rise_delay=100p fall_delay=100p)
acontroller [req_d start_d reset_n_d clock_d] [done_d enable_d trim3_d trim2_d trim1_d trim0_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["{vvp}"]
aoutputs [done_d enable_d trim3_d trim2_d trim1_d trim0_d] [done enable trim3 trim2 trim1 trim0] controller_out
.model controller_out dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)

* PIXEL MODEL
breference 0 node i={current:g}*v(enable)/{vdd}
npixel node trim0 trim1 trim2 trim3 req 0 pixel_model

.save v(done) v(trim0) v(trim1) v(trim2) v(trim3)
.control
set wr_singlescale
set wr_vecnames
stop when v(done) > {stop_level}
tran 1n {stop} 0 100n
wrdata yield.txt v(done) v(trim0) v(trim1) v(trim2) v(trim3)
.endc
.end
"""


# TRANSISTOR MISMATCH RUNS

def transistor_samples(out, jobs, run=True):
    """Fitted model parameters of each mismatch sample of the trim bench, per corner."""
    if run:
        command = ["signoff", "sim", "signoff/keenspike.toml", "trim", "--corner", ",".join(CORNERS),
                   "--out", str(out), "-j", str(jobs)]
        result = subprocess.run(command, stdin=subprocess.DEVNULL)
        if result.returncode != 0:
            raise RuntimeError(f"{' '.join(command)} failed (exit {result.returncode})")
    samples = {}
    for corner in CORNERS:
        logs = sorted((out / "spec" / "trim").glob(f"{corner}_*sample_*/command.log"))
        if len(logs) < 2:
            raise RuntimeError(f"{len(logs)} trim samples at {corner}, at least two are needed")
        samples[corner] = [read_figures(log) for log in logs]
    return samples


def read_figures(path):
    figures = dict(re.findall(r"^(\w+) = (\S+)$", path.read_text(), re.MULTILINE))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RuntimeError(f"{path}: no {', '.join(missing)}")
    return {name: float(figures[name]) for name in FIGURES}


# MODEL DRAWS

def draws(samples, count, seed):
    """Parameter sets drawn from a normal law with the samples' mean and covariance.

    The covariance keeps the groups' charges scaling with the base charge, as
    they do from sample to sample; independent draws would pair a large base
    with small groups.
    """
    table = np.array([[sample[name] for name in FIGURES] for sample in samples])
    mean, covariance = table.mean(axis=0), np.cov(table, rowvar=False)
    generator = np.random.default_rng(seed)
    result = []
    while len(result) < count:
        values = dict(zip(FIGURES, generator.multivariate_normal(mean, covariance, method="eigh")))
        try:
            result.append(model.Parameters(
                values["q0_fc"] * SCALES["q0_fc"],
                tuple(values[f"dq{bit}_fc"] * SCALES[f"dq{bit}_fc"] for bit in range(model.BITS)),
                values["curvature_fc"] * SCALES["curvature_fc"],
                values["dq12_fc"] * SCALES["dq12_fc"],
                max(values["lost_time_ns"], 0.0) * SCALES["lost_time_ns"],
                values["leakage_pa"] * SCALES["leakage_pa"]))
        except ValueError:
            continue
    return result


def run_draw(folder, corner, draw, parameters, vvp):
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice lowercases the path that it hands to d_cosim, so each draw runs a copy beside its deck.
    shutil.copyfile(vvp, folder / vvp.name)
    vvp = vvp.name
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {Path('build/model/pixel.osdi').resolve()}\n")
    windows = 5 * CONTROLLER_TARGET * model.WINDOW_CYCLES * model.CLOCK_PERIOD
    deck = DECK.format(corner=corner, draw=draw, card=parameters.card("pixel_model", VDD), vdd=VDD,
                       half=VDD / 2, vvp=vvp, current=model.REFERENCE_CURRENT, stop_level=0.9 * VDD,
                       stop=f"{1.05 * windows:.6g}")
    (folder / "yield.sp").write_text(deck)
    with open(folder / "yield.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "yield.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder} (exit {result.returncode})")
    data = waveform.load(folder / "yield.txt", ["v(done)"])
    if data["v(done)"][-1] < VDD / 2:
        raise RuntimeError(f"{folder}: the controller did not finish")
    code = sum(1 << bit for bit in range(model.BITS) if data[f"v(trim{bit})"][-1] > VDD / 2)
    current = model.REFERENCE_CURRENT
    charge = current / parameters.rate(current, code) * 1e15
    counts = search.counts_from_charges(
        [current / parameters.rate(current, trial) * 1e15 for trial in range(search.CODES)],
        CONTROLLER_TARGET)
    nearest = search.sar_search(lambda trial: int(counts[trial]), CONTROLLER_TARGET)[0]
    return {"corner": corner, "draw": draw, "code": code, "search_code": nearest,
            "charge_fc": round(charge, 4), "met": abs(charge / TARGET_FC - 1) <= TOLERANCE,
            **{name: round(getattr_figure(parameters, name), 5) for name in FIGURES}}


def getattr_figure(parameters, name):
    if name.startswith("dq") and name[2].isdigit() and name[3] == "_":
        return parameters.dq[int(name[2])] / SCALES[name]
    attribute = {"q0_fc": "q0", "curvature_fc": "curvature", "dq12_fc": "dq12", "lost_time_ns": "t_dead",
                 "leakage_pa": "i_leak"}[name]
    return getattr(parameters, attribute) / SCALES[name]


# RECORDS

def write_records(rows, path):
    with open(path, "w", newline="") as handle:
        handle.write("# Generated by python3 -m keenspike.trim_yield (make yield); do not edit.\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def plot(rows, path):
    bins = np.arange(54.0, 66.01, 0.25)
    with plots.figure(path, "Trim yield on the pixel model (generated by keenspike.trim_yield)") as axes:
        for corner in CORNERS:
            charges = [row["charge_fc"] for row in rows if row["corner"] == corner]
            axes.hist(charges, bins=bins, histtype="step", label=corner)
        for edge in (TARGET_FC * (1 - TOLERANCE), TARGET_FC * (1 + TOLERANCE)):
            axes.axvline(edge, color="grey", linestyle="--", linewidth=0.8)
        axes.set_xlabel("trimmed charge per spike at 200 nA (fC)")
        axes.set_ylabel("draws")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m keenspike.trim_yield")
    parser.add_argument("--draws", type=int, default=100)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path, default=Path("build/yield"))
    parser.add_argument("--records", type=Path, default=Path("doc/trim_yield.csv"))
    parser.add_argument("--plot", type=Path, default=Path("doc/trim_yield.png"))
    parser.add_argument("--reuse", action="store_true",
                        help="read the trim samples already under OUT/transistors instead of running them")
    arguments = parser.parse_args(argv)
    if arguments.draws < 1:
        parser.error("--draws must be at least 1")

    vvp = Path(f"build/cosim/trim_controller_{CONTROLLER_TARGET}.vvp").resolve()
    if not vvp.is_file():
        raise RuntimeError(f"{vvp} is missing; run make cosim first")
    samples = transistor_samples(arguments.out / "transistors", arguments.jobs, run=not arguments.reuse)

    jobs = []
    for corner in CORNERS:
        for draw, parameters in enumerate(draws(samples[corner], arguments.draws, SEEDS[corner]), 1):
            jobs.append((arguments.out / "draws" / f"{corner}_{draw:03d}", corner, draw, parameters, vvp))
    with ThreadPoolExecutor(arguments.jobs) as pool:
        rows = list(pool.map(lambda job: run_draw(*job), jobs))

    write_records(rows, arguments.records)
    plot(rows, arguments.plot)
    for corner in CORNERS:
        kept = [row for row in rows if row["corner"] == corner]
        met = sum(row["met"] for row in kept)
        print(f"{corner}: {met} of {len(kept)} draws within 3% of 60 fC ({100 * met / len(kept):.1f}%)")
        for row in kept:
            if not row["met"]:
                print(f"  draw {row['draw']}: code {row['code']}, {row['charge_fc']} fC")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
