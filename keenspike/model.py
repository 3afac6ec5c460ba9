import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from keenspike import measure, search, waveform
from keenspike.bench import BenchError, dispatch, environment, report
from keenspike.transistors import (CHECK_CODE, FIT_CODES, HIGH_CURRENT, REFERENCE_CURRENT, charges, fit_runs,
                                   folder, model_osdi)

BITS = 4
CLOCK_PERIOD = 20e-9
WINDOW_CYCLES = 15  # per expected spike, as in the controller
SETTLE_CYCLES = 25
MODEL_TARGET = 1024
RATE_CURRENT = 100e-9
RATE_SPIKES = 40


# PARAMETERS

def terms(code):
    """The charge's terms at a code: one, each trim bit, the code squared, bits 1 and 2 together."""
    bits = [code >> bit & 1 for bit in range(BITS)]
    return [1.0, *map(float, bits), float(code) ** 2, float(bits[1] * bits[2])]


@dataclass(frozen=True)
class Parameters:
    q0: float         # C, charge per spike at code 0
    dq: tuple         # C, added by trim bits 0 to 3
    curvature: float  # C per unit squared, the code in units
    dq12: float       # C, added when bits 1 and 2 are both set
    t_dead: float     # s
    i_leak: float     # A, out of the node

    def __post_init__(self):
        values = (self.q0, *self.dq, self.curvature, self.dq12, self.t_dead, self.i_leak)
        if len(self.dq) != BITS or not all(np.isfinite(value) for value in values):
            raise ValueError(f"model parameters must be {BITS + 5} finite numbers, got {values}")
        if self.t_dead < 0:
            raise ValueError(f"dead time must not be negative, got {self.t_dead:g} s")
        if min(self.charge(code) for code in range(search.CODES)) <= 0:
            raise ValueError("the charge per spike must be positive at every code")

    def charge(self, code):
        return float(np.dot(terms(code), [self.q0, *self.dq, self.curvature, self.dq12]))

    def rate(self, current, code):
        """Spike rate of the model's equation, without the smooth clamp's rounding."""
        effective = max(current - self.i_leak, 0.0)
        return effective / (self.charge(code) + effective * self.t_dead)

    def lsb(self):
        """Mean step of one code over the whole range."""
        return (self.charge(search.TOP_CODE) - self.q0) / search.TOP_CODE

    def weight_error(self):
        """Largest departure of a trim group's charge from its binary share of the groups' total."""
        unit = sum(self.dq) / search.TOP_CODE
        return max(abs(self.dq[bit] / ((1 << bit) * unit) - 1) for bit in range(BITS))

    def card(self, name, vdd):
        return (f".model {name} keenspike_pixel q0={self.q0:.6e} dq0={self.dq[0]:.6e} dq1={self.dq[1]:.6e}"
                f" dq2={self.dq[2]:.6e} dq3={self.dq[3]:.6e} curvature={self.curvature:.6e}"
                f" dq12={self.dq12:.6e} t_dead={self.t_dead:.6e} i_leak={self.i_leak:.6e} vdd={vdd:g}")


def fit(charges, leakage):
    """Model parameters from the transistor runs.

    charges holds the charge per spike (input current over rate) at
    (code, current) for the codes of FIT_CODES at the reference current and for
    CHECK_CODE at the high current. With I the input less the leakage,
    I / rate = Q + I T, so the two currents at code 8 give T. The charges at the
    reference current, less I T, then fix Q by least squares over the codes of
    FIT_CODES, with the terms of terms(): q0, a charge for each trim group, a
    curvature in the code squared and a term for bits 1 and 2 together.
    """
    def intrinsic(code, current):
        if (code, current) not in charges:
            raise ValueError(f"no charge at code {code} and {current:g} A")
        effective = current - leakage
        if effective <= 0:
            raise ValueError(f"leakage {leakage:g} A exceeds the input {current:g} A")
        return charges[code, current] * effective / current

    t_dead = ((intrinsic(CHECK_CODE, HIGH_CURRENT) - intrinsic(CHECK_CODE, REFERENCE_CURRENT))
              / (HIGH_CURRENT - REFERENCE_CURRENT))
    reference = REFERENCE_CURRENT - leakage
    matrix = np.array([terms(code) for code in FIT_CODES])
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ValueError(f"the codes {FIT_CODES} do not fix every term of the charge")
    measured = [intrinsic(code, REFERENCE_CURRENT) - reference * t_dead for code in FIT_CODES]
    q0, *dq, curvature, dq12 = np.linalg.lstsq(matrix, measured, rcond=None)[0]
    return Parameters(float(q0), tuple(map(float, dq)), float(curvature), float(dq12), t_dead, leakage)


# MODEL RUNS

def model_deck(title, parameters, vdd, current, codes, stop):
    """One model instance per code, side by side, each with its own input."""
    lines = [title, parameters.card("pixel_model", vdd), f"vhigh high 0 {vdd:g}"]
    saved = []
    for code in codes:
        trims = " ".join("high" if code >> bit & 1 else "0" for bit in range(BITS))
        lines += [f"iinput{code} 0 node{code} {current:g}",
                  f"npixel{code} node{code} {trims} req{code} 0 pixel_model"]
        saved.append(f"v(req{code})")
    # The model bounds its own step, four points a spike, so the run sets no maximum step.
    step = 1 / (4 * max(parameters.rate(current, code) for code in codes))
    lines += [f".save {' '.join(saved)}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.4g} {stop:.6g} 0 {stop:.6g}", f"wrdata model_run.txt {' '.join(saved)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_edges(name, parameters, vdd, current, codes, stop):
    """Times of the req rising edges of each code's model instance."""
    path = folder()
    osdi = model_osdi(Path.cwd())
    (path / ".spiceinit").write_text(f"set num_threads=1\nset numdgt=10\nosdi {osdi}\n")
    deck = model_deck(f"{name}: pixel model", parameters, vdd, current, codes, stop)
    (path / f"{name}.sp").write_text(deck.replace("model_run.txt", f"{name}.txt"))
    with open(path / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=path, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name}.sp (exit {result.returncode}), see {name}.log")
    data = waveform.load(path / f"{name}.txt", [f"v(req{code})" for code in codes])
    return {code: measure.crossings(data["time"], data[f"v(req{code})"], vdd / 2, "rise") for code in codes}


def model_rate(name, parameters, vdd, current, code):
    edges = model_edges(name, parameters, vdd, current, [code],
                        (RATE_SPIKES + 1) / parameters.rate(current, code))[code]
    return 1.0 / measure.mean_period(edges, skip=1)


def window_counts(name, parameters, vdd, codes, target=MODEL_TARGET):
    """req edges of each code in the controller's window at the reference current."""
    start = SETTLE_CYCLES * CLOCK_PERIOD
    stop = start + target * WINDOW_CYCLES * CLOCK_PERIOD
    edges = model_edges(name, parameters, vdd, REFERENCE_CURRENT, codes, stop)
    return {code: int(np.count_nonzero((times > start) & (times <= stop))) for code, times in edges.items()}


def model_code(name, parameters, vdd, target=MODEL_TARGET):
    """The code that the nearest-code search finds on the model, window by window."""
    def count_at(code):
        return window_counts(f"{name}_code{code}", parameters, vdd, [code], target)[code]

    code, windows = search.sar_search(count_at, target)
    return code, windows


def report_parameters(parameters):
    report("q0_fc", parameters.q0 * 1e15)
    for bit in range(BITS):
        report(f"dq{bit}_fc", parameters.dq[bit] * 1e15)
    report("curvature_fc", parameters.curvature * 1e15)
    report("dq12_fc", parameters.dq12 * 1e15)
    report("lost_time_ns", parameters.t_dead * 1e9)  # T from two currents, as spiking.lost_time_ns
    report("leakage_pa", parameters.i_leak * 1e12)
    report("lsb_pct", 100 * parameters.lsb() / parameters.charge(8))
    report("weight_error_pct", 100 * parameters.weight_error())


# RATE BENCH

def rate():
    """Model against transistors at 100 nA at every code, since the trim can land on any."""
    vdd = float(environment("SIGNOFF_VDD"))
    measured, leakage = fit_runs("model_fit", vdd)
    parameters = fit(measured, leakage)
    report_parameters(parameters)

    checks = [(code, RATE_CURRENT) for code in range(search.CODES)]
    measured.update(charges("model_check", checks, vdd))
    for (code, current), charge in sorted(measured.items()):
        report(f"charge_code{code}_{current * 1e9:g}na_fc", charge * 1e15)

    errors = {}
    for code, current in checks:
        transistors = current / measured[code, current]
        model = model_rate(f"model_rate_code{code}", parameters, vdd, current, code)
        errors[code] = 100 * (model / transistors - 1)
        report(f"rate_error_code{code}_pct", errors[code])
    worst = max(errors, key=lambda code: abs(errors[code]))
    report("rate_error_worst_code", worst)
    report("rate_error_pct", errors[worst])


# FIT BENCH

def fit_only():
    """The model's parameters alone, for the rows on the trim groups; the rate bench's checks take far longer."""
    vdd = float(environment("SIGNOFF_VDD"))
    measured, leakage = fit_runs("model_fit", vdd)
    report_parameters(fit(measured, leakage))


COMMANDS = {"rate": rate, "fit": fit_only}


if __name__ == "__main__":
    sys.exit(dispatch("keenspike.model", COMMANDS, sys.argv))
