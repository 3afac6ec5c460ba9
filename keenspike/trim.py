import re
import subprocess
import sys
from pathlib import Path

from keenspike import measure, search, waveform
from keenspike.bench import PULSE, BenchError, dispatch, environment, report

REFERENCE_CURRENT = 200e-9
FIT_CODES = (4, 12)
MODEL_TARGET = 1024
CONTROLLER_TARGET = 64
DRIFT_TEMPERATURES = (0.0, 27.0, 70.0)
OSDI_MODELS = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
RUN_SECONDS = 1.5e-6  # at 200 nA: the first spike, then four periods


def folder():
    return Path(environment("SIGNOFF_DIR"))


def spice_init(path):
    kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for model in OSDI_MODELS:
        osdi = kit / f"{model}.osdi"
        if not osdi.is_file():
            raise BenchError(f"{osdi} is missing")
        lines.append(f"osdi {osdi}")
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


def deck(title, body, control, current=REFERENCE_CURRENT, static_code=True, temperature=None):
    root = Path.cwd()
    netlist, state = pixel_netlist(root)
    lines = [
        title,
        f".include {header(temperature)}",
        *netlist,
        f".include {root}/benches/array_models.spice",
        f".param iin={current:g} code=8 supply_start={{vdd}} supply_ramp=1n",
        f".include {root}/benches/pixel_bench.spice",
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
    spice_init(path)
    (path / f"{name}.sp").write_text(text)
    with open(path / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=path, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name}.sp (exit {result.returncode}), see {name}.log")


def charge_from(name, vdd):
    data = waveform.load(folder() / name, [PULSE])
    rises = measure.crossings(data["time"], data[PULSE], vdd / 2, "rise")
    if rises.size < 3:
        raise BenchError(f"{name}: {rises.size} spikes, at least three are needed")
    return measure.charge_per_spike(REFERENCE_CURRENT, measure.mean_period(rises, skip=0)) * 1e15


def charges(name, codes, temperatures, vdd):
    """Charge per spike at 200 nA for each code and temperature.

    The codes of one temperature share one ngspice run, so that a mismatch
    sample stays the same throughout; each temperature is a run of its own,
    because a temperature set inside one run left the charge unchanged.
    """
    result = {}
    for temperature in temperatures:
        run = name if temperature is None else f"{name}_{temperature:g}c"
        control = []
        for code in codes:
            control += [f"alterparam code={code}", "reset", f"tran 0.2n {RUN_SECONDS:g}",
                        f"wrdata {run}_{code}.txt v(xpixel.pulse)"]
        simulate(run, deck(f"{run}: charge per spike at 200 nA", ".save v(xpixel.pulse)",
                           "\n".join(control), temperature=temperature))
        for code in codes:
            result[code, temperature] = charge_from(f"{run}_{code}.txt", vdd)
    return result


def fitted_code(name, vdd, temperature=None):
    """The code that the nearest-code search picks on a straight line through two codes.

    This stands in for the search on the behavioural model until the model exists,
    so the figures that depend on it are printed under names of their own (fit_*),
    not under the names that the specification's rows read.
    """
    measured = charges(f"{name}_fit", FIT_CODES, [temperature], vdd)
    low, high = FIT_CODES
    line = search.two_point_fit(low, measured[low, temperature], high, measured[high, temperature])
    report("fit_charge_low_fc", measured[low, temperature])
    report("fit_charge_high_fc", measured[high, temperature])
    return search.nearest_code(line, MODEL_TARGET)


# TRIM

def trim():
    vdd = float(environment("SIGNOFF_VDD"))
    code = fitted_code("trim", vdd)
    report("fit_code", code)
    report("fit_charge_fc", charges("trim_at_code", [code], [None], vdd)[code, None])


# DRIFT

def drift():
    vdd = float(environment("SIGNOFF_VDD"))
    code = fitted_code("drift", vdd, 27.0)
    report("fit_code", code)
    measured = charges("drift_at_code", [code], DRIFT_TEMPERATURES, vdd)
    reference = measured[code, 27.0]
    spread = max(abs(measured[code, temperature] - reference) for temperature in DRIFT_TEMPERATURES)
    for temperature in DRIFT_TEMPERATURES:
        report(f"charge_{temperature:g}c_fc", measured[code, temperature])
    report("fit_drift_pct", 100 * spread / reference)


# CO-SIMULATION

COSIM_BODY = """
* CONTROLLER
* The reset starts high so that the controller sees a falling edge: its
* asynchronous reset, the toggle flip-flop's too, acts only on an edge. The input
* bridges have one threshold, because an unknown level between two thresholds is
* a second rising edge to the controller's flip-flops.
vclock clock 0 pulse(0 {{vdd}} 10n 100p 100p 9.9n 20n)
vreset_n reset_n 0 pwl(0 {{vdd}} 20n {{vdd}} 20.1n 0 95n 0 95.1n {{vdd}})
vstart start 0 pwl(0 0 135n 0 135.1n {{vdd}} 155n {{vdd}} 155.1n 0)
ainputs [clock reset_n start req] [clock_d reset_n_d start_d req_d] controller_in
.model controller_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=100p fall_delay=100p)
acontroller [req_d start_d reset_n_d clock_d] [done_d enable_d trim3_d trim2_d trim1_d trim0_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["{vvp}"]
aoutputs [done_d enable_d trim3_d trim2_d trim1_d trim0_d] [done enable trim3_drive trim2_drive trim1_drive trim0_drive] controller_out
.model controller_out dac_bridge(out_low=0 out_high={{vdd}} t_rise=200p t_fall=200p)

* REFERENCE CURRENT
* The controller's enable switches the 200 nA reference into the node in place of the sensor.
breference 0 node i={current:g}*v(enable)/{{vdd}}

.save v(done) v(trim0) v(trim1) v(trim2) v(trim3)
"""


def cosim():
    vdd = float(environment("SIGNOFF_VDD"))
    expected = fitted_code("cosim", vdd)
    report("fit_code", expected)

    vvp = Path.cwd() / "build" / "cosim" / f"trim_controller_{CONTROLLER_TARGET}.vvp"
    if not vvp.is_file():
        raise BenchError(f"{vvp} is missing; run make cosim first")

    # The controller drives the trim lines, and its reference replaces the sensor current.
    body = COSIM_BODY.format(vvp=vvp, current=REFERENCE_CURRENT)

    # The run stops once done is high. The trim lines switch on the same clock edge
    # through the same bridges, so at the last sample they are as far past vdd/2 as done.
    # Keep the 1 ns step cap and the analog clock: with a larger cap, or with the clock
    # inside the co-simulation, runs stopped with "timestep too small" during the search.
    control = [f"stop when v(done) > {0.9 * vdd:g}", "tran 1n 110u",
               "wrdata cosim.txt v(done) v(trim0) v(trim1) v(trim2) v(trim3)"]
    text = deck("cosim: trim controller against the transistor pixel", body, "\n".join(control),
                current=0, static_code=False)
    simulate("cosim", text)

    data = waveform.load(folder() / "cosim.txt", ["v(done)"])
    if data["v(done)"][-1] < vdd / 2:
        raise BenchError("the controller did not finish within the run")
    bits = [data[f"v(trim{bit})"][-1] > vdd / 2 for bit in range(4)]
    code = sum(1 << bit for bit, high in enumerate(bits) if high)
    report("controller_code", code)
    report("fit_code_offset", code - expected)


COMMANDS = {"trim": trim, "drift": drift, "cosim": cosim}


if __name__ == "__main__":
    sys.exit(dispatch("keenspike.trim", COMMANDS, sys.argv))
