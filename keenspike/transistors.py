import re
import subprocess
from pathlib import Path

import numpy as np

from keenspike import measure, waveform
from keenspike.bench import PULSE, BenchError, environment

REFERENCE_CURRENT = 200e-9
HIGH_CURRENT = 1e-6
CHECK_CODE = 8
# Both ends of the range, the codes where the trim lands at the corners, and code 8,
# which also gives the dead time. Eight codes for the seven terms of the charge.
FIT_CODES = (0, 2, 5, 6, 8, 9, 12, 15)
OSDI_MODELS = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
HOLD = "i(vhold)"

# Steps and longest run per current: the first spike, then at least three periods at
# the largest charge that a mismatch sample gives (95 fC at 200 nA). A run ends at
# its fourth spike (SPIKE_COUNTER), so most end well before.
RUNS = {REFERENCE_CURRENT: (0.2e-9, 2.2e-6), HIGH_CURRENT: (0.2e-9, 0.6e-6), 100e-9: (0.2e-9, 3.8e-6)}
SPIKES = 4

SPIKE_COUNTER = """
* SPIKE COUNTER
* A ripple count of the pulse's rising edges: spikes_done rises at the fourth, and
* the run stops there. The stop reads a saved vector, so spikes_done is saved.
aspikes_in [xpixel.pulse] [pulse_d] spikes_in
aspike0 spike0_b pulse_d null null spike0 spike0_b spikes_flop
aspike1 spike1_b spike0_b null null spike1 spike1_b spikes_flop
aspike2 spike2_b spike1_b null null spike2 spike2_b spikes_flop
aspikes_out [spike2] [spikes_done] spikes_out
.model spikes_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model spikes_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model spikes_out dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
"""

# Node held at three levels above vreset over the lower two thirds of its 0.29 V swing.
# A hold 50 mV under the replica's trip made six of ten mismatch samples fire at ss 27 C.
LEAKAGE_LEVELS = (0.05, 0.125, 0.2)
LEAKAGE_STEP = 1e-6
LEAKAGE_AVERAGE = 0.2e-6

LEAKAGE_HOLD = """
* LEAKAGE HOLD
* Open (1e15 ohm) unless a run sets hold_resistance; vhold then reads the node's net current.
bhold_level hold_level 0 v=v(vreset)+pwl(time, 0, {l0}, {t1}, {l0}, {t1e}, {l1}, {t2}, {l1}, {t2e}, {l2}, {t3}, {l2})
vhold hold_level hold_probe 0
rhold hold_probe node {{hold_resistance}}
""".format(l0=LEAKAGE_LEVELS[0], l1=LEAKAGE_LEVELS[1], l2=LEAKAGE_LEVELS[2],
           t1=LEAKAGE_STEP, t1e=LEAKAGE_STEP + 50e-9, t2=2 * LEAKAGE_STEP,
           t2e=2 * LEAKAGE_STEP + 50e-9, t3=3 * LEAKAGE_STEP)


def folder():
    return Path(environment("SIGNOFF_DIR"))


def model_osdi(root):
    path = root / "build" / "model" / "pixel.osdi"
    if not path.is_file():
        raise BenchError(f"{path} is missing; run make model first")
    return path


def spice_init(path, root):
    kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for model in OSDI_MODELS:
        osdi = kit / f"{model}.osdi"
        if not osdi.is_file():
            raise BenchError(f"{osdi} is missing")
        lines.append(f"osdi {osdi}")
    lines.append(f"osdi {model_osdi(root)}")
    (path / ".spiceinit").write_text("\n".join(lines) + "\n")


def header(temperature):
    """The corner's header, at another temperature if one is given."""
    path = Path(environment("SIGNOFF_HEADER"))
    if temperature is None:
        return path
    lines = path.read_text().splitlines()
    found = [i for i, line in enumerate(lines) if line.lower().startswith(".temp ")]
    if len(found) != 1:
        raise BenchError(f"{path} holds {len(found)} .temp lines, one is needed")
    lines[found[0]] = f".temp {temperature:g}"
    copy = folder() / f"header_{temperature:g}c.spice"
    copy.write_text("\n".join(lines) + "\n")
    return copy


def pixel_netlist(root):
    """The netlist lines for the pixel and its idle state.

    An extracted pixel comes flat, with a block's net xblock.net renamed
    xblock_net. A schematic pixel comes with its blocks, or not at all when only
    the blocks are listed, and then circuits/ gives the top level.
    """
    netlist = Path(environment("SIGNOFF_NETLIST"))
    state = (root / "benches" / "initial_state.spice").read_text()
    pixel = re.search(r"^\.subckt\s+pixel\b(.*?)^\.ends", netlist.read_text(), re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if pixel is None:
        return [f".include {netlist}", f".include {root}/circuits/pixel.spice"], state
    if re.search(r"^xoneshot\s", pixel.group(1), re.IGNORECASE | re.MULTILINE):
        return [f".include {netlist}"], state
    flat = re.sub(r"v\(xpixel\.(x\w+)\.(\w+)\)", r"v(xpixel.\1_\2)", state)
    return [f".include {netlist}"], flat


def bench_setting(root):
    """benches/pixel_bench.spice with its includes made absolute, for a deck run in another folder."""
    lines = (root / "benches" / "pixel_bench.spice").read_text().splitlines()
    return [f".include {root}/{line.split()[1]}" if line.lower().startswith(".include") else line for line in lines]


def deck(title, body, control, current=REFERENCE_CURRENT, code=8, static_code=True, temperature=None):
    root = Path.cwd()
    netlist, state = pixel_netlist(root)
    lines = [
        title,
        f".include {header(temperature)}",
        *netlist,
        f".include {root}/benches/array_models.spice",
        f".param iin={current:g} code={code} supply_start={{vdd}} supply_ramp=1n hold_resistance=1e15",
        *bench_setting(root),
        f".include {root}/benches/trim_code.spice" if static_code else "",
        body,
        ".ic v(node)=0.3",
        state,
        ".option method=gear reltol=1e-4",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(name, text):
    path = folder()
    spice_init(path, Path.cwd())
    (path / f"{name}.sp").write_text(text)
    with open(path / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=path, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name}.sp (exit {result.returncode}), see {name}.log")


# CHARGE PER SPIKE

def run_lines(output, code, current):
    """Control lines for one spiking run, which ends at its fourth spike; the run keeps its mismatch sample.

    A stop set before the reset does not act, so each run sets its own and deletes it.
    """
    if current not in RUNS:
        raise BenchError(f"no run length is set for {current:g} A")
    step, stop = RUNS[current]
    return [f"alterparam code={code}", f"alterparam iin={current:g}", "alterparam hold_resistance=1e15",
            "reset", "stop when v(spikes_done) > 0.5", f"tran {step:g} {stop:g}", "delete all",
            f"wrdata {output} v(xpixel.pulse)"]


def charge_from(output, current, vdd):
    """Input current times the mean period, from the first spike on."""
    data = waveform.load(folder() / output, [PULSE])
    rises = measure.crossings(data["time"], data[PULSE], vdd / 2, "rise")
    if rises.size < SPIKES:
        raise BenchError(f"{output}: {rises.size} spikes, at least {SPIKES} are needed")
    return measure.charge_per_spike(current, measure.mean_period(rises, skip=0))


def charges(name, runs, vdd, temperature=None):
    """Charge per spike for each (code, current) of runs, in one ngspice run."""
    control = []
    for code, current in runs:
        control += run_lines(f"{name}_{code}_{current:g}.txt", code, current)
    body = SPIKE_COUNTER + ".save v(xpixel.pulse) v(spikes_done)"
    simulate(name, deck(f"{name}: charge per spike", body, "\n".join(control), temperature=temperature))
    return {(code, current): charge_from(f"{name}_{code}_{current:g}.txt", current, vdd)
            for code, current in runs}


# MODEL FIT RUNS

def leakage_lines(output):
    return ["alterparam code=8", "alterparam iin=0", "alterparam hold_resistance=1k", "reset",
            f"tran 1n {len(LEAKAGE_LEVELS) * LEAKAGE_STEP:g}", f"wrdata {output} {HOLD} v(xpixel.pulse)"]


def leakage_from(output, vdd):
    """Mean net current out of the node over the held levels (positive drains it)."""
    data = waveform.load(folder() / output, [HOLD, PULSE])
    t = data["time"]
    if measure.crossings(t, data[PULSE], vdd / 2, "rise").size:
        raise BenchError(f"{output}: the pixel fired while its node was held")
    levels = []
    for index in range(len(LEAKAGE_LEVELS)):
        end = (index + 1) * LEAKAGE_STEP
        window = (t > end - LEAKAGE_AVERAGE) & (t <= end)
        if np.count_nonzero(window) < 2:
            raise BenchError(f"{output}: no samples in the window ending at {end:g} s")
        # vhold's current flows from the hold into the node, so a draining node reads positive.
        levels.append(float(np.mean(data[HOLD][window])))
    return float(np.mean(levels))


def fit_runs(name, vdd, temperature=None, extra=()):
    """The transistor runs that fix the model: one ngspice run, one mismatch sample.

    The codes of FIT_CODES at the reference current, code 8 at 1 uA for the
    dead time, the node held with no input for the leakage, then any
    extra (code, current) runs. Returns (charges, leakage).
    """
    runs = [(code, REFERENCE_CURRENT) for code in FIT_CODES] + [(CHECK_CODE, HIGH_CURRENT)] + list(extra)
    control = []
    for code, current in runs:
        control += run_lines(f"{name}_{code}_{current:g}.txt", code, current)
    control += leakage_lines(f"{name}_leakage.txt")
    body = SPIKE_COUNTER + LEAKAGE_HOLD + f".save v(xpixel.pulse) v(spikes_done) {HOLD}"
    simulate(name, deck(f"{name}: transistor runs for the pixel model", body, "\n".join(control),
                        temperature=temperature))
    measured = {(code, current): charge_from(f"{name}_{code}_{current:g}.txt", current, vdd)
                for code, current in runs}
    return measured, leakage_from(f"{name}_leakage.txt", vdd)
