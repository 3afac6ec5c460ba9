import shutil
import sys
from pathlib import Path

from keenspike import model, waveform
from keenspike.bench import BenchError, dispatch, environment, report
from keenspike.transistors import REFERENCE_CURRENT, charges, deck, fit_runs, folder, simulate

CONTROLLER_TARGET = 64
DRIFT_TEMPERATURES = (0.0, 27.0, 70.0)


def model_code(name, vdd, temperature=None):
    """The code found on the model fitted to this sample's own transistor runs."""
    measured, leakage = fit_runs(f"{name}_fit", vdd, temperature)
    parameters = model.fit(measured, leakage)
    model.report_parameters(parameters)
    code, windows = model.model_code(f"{name}_search", parameters, vdd)
    for trial, count in windows:
        print(f"window code {trial}: {count} events", flush=True)
    report("model_code", code)
    return code


# TRIM

def trim():
    vdd = float(environment("SIGNOFF_VDD"))
    code = model_code("trim", vdd)
    charge = charges("trim_at_code", [(code, REFERENCE_CURRENT)], vdd)[code, REFERENCE_CURRENT]
    report("charge_fc", charge * 1e15)


# DRIFT

def drift():
    vdd = float(environment("SIGNOFF_VDD"))
    code = model_code("drift", vdd, 27.0)
    measured = {temperature: charges(f"drift_{temperature:g}c", [(code, REFERENCE_CURRENT)], vdd,
                                     temperature)[code, REFERENCE_CURRENT]
                for temperature in DRIFT_TEMPERATURES}
    reference = measured[27.0]
    for temperature in DRIFT_TEMPERATURES:
        report(f"charge_{temperature:g}c_fc", measured[temperature] * 1e15)
    spread = max(abs(value - reference) for value in measured.values())
    report("drift_pct", 100 * spread / reference)


# CO-SIMULATION

COSIM_BODY = """
* CONTROLLER
* The reset starts high so that the controller sees a falling edge: its
* asynchronous reset, the toggle flip-flop's too, acts only on an edge. The input
* bridges have one threshold, because an unknown level between two thresholds is
* a second rising edge to the controller's flip-flops. The 50 MHz clock is a
* digital oscillator: with an analog clock source the run took twice as long and
* stopped with "timestep too small" at 84 us.
vcontrol control 0 1
aclock control clock_d oscillator
.model oscillator d_osc(cntl_array=[0 2] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase=180 rise_delay=10p fall_delay=10p)
vreset_n reset_n 0 pwl(0 {{vdd}} 20n {{vdd}} 20.1n 0 95n 0 95.1n {{vdd}})
vstart start 0 pwl(0 0 135n 0 135.1n {{vdd}} 155n {{vdd}} 155.1n 0)
ainputs [reset_n start req] [reset_n_d start_d req_d] controller_in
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


# Step caps, tried in turn. Where the amplifier switches after a long step ngspice
# stops now and then with "timestep too small", at caps from 0.45 to 0.6 ns on the
# pixel of commit 0fa514b as on the present one (design notes), and which spike it
# stops at depends on the cap. A run that stops so is run again with the next cap;
# a run that fails otherwise fails the bench.
STEP_CAPS = (0.5e-9, 0.55e-9, 0.6e-9, 0.45e-9)


def stopped_on_timestep(log):
    return "timestep too small" in log.lower()


def cosim():
    vdd = float(environment("SIGNOFF_VDD"))
    expected = model_code("cosim", vdd)

    vvp = Path.cwd() / "build" / "cosim" / f"trim_controller_{CONTROLLER_TARGET}.vvp"
    if not vvp.is_file():
        raise BenchError(f"{vvp} is missing; run make cosim first")

    # ngspice lowercases the path that it hands to d_cosim, so a checkout under a path
    # with capitals would run with no controller. The run takes a copy beside its deck.
    shutil.copyfile(vvp, folder() / vvp.name)

    # The controller drives the trim lines, and its reference replaces the sensor current.
    body = COSIM_BODY.format(vvp=vvp.name, current=REFERENCE_CURRENT)

    # The run stops once done is high. The trim lines switch on the same clock edge
    # through the same bridges, so at the last sample they are as far past vdd/2 as done.
    for cap in STEP_CAPS:
        control = [f"stop when v(done) > {0.9 * vdd:g}", f"tran 1n 110u 0 {cap:g}",
                   "wrdata cosim.txt v(done) v(trim0) v(trim1) v(trim2) v(trim3)"]
        text = deck("cosim: trim controller against the transistor pixel", body, "\n".join(control),
                    current=0, static_code=False)
        name = f"cosim_cap{cap * 1e12:.0f}ps"
        try:
            simulate(name, text)
            break
        except BenchError:
            if not stopped_on_timestep((folder() / f"{name}.log").read_text()):
                raise
            print(f"{name}: timestep too small, next step cap", flush=True)
    else:
        raise BenchError(f"every step cap stopped with timestep too small: {STEP_CAPS}")
    report("step_cap_ns", cap * 1e9)

    data = waveform.load(folder() / "cosim.txt", ["v(done)"])
    if data["v(done)"][-1] < vdd / 2:
        raise BenchError("the controller did not finish within the run")
    bits = [data[f"v(trim{bit})"][-1] > vdd / 2 for bit in range(4)]
    code = sum(1 << bit for bit, high in enumerate(bits) if high)
    report("controller_code", code)
    report("code_offset", code - expected)


COMMANDS = {"trim": trim, "drift": drift, "cosim": cosim}


if __name__ == "__main__":
    sys.exit(dispatch("keenspike.trim", COMMANDS, sys.argv))
