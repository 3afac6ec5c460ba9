import os
import sys
from pathlib import Path

import numpy as np

from keenspike import measure, search, waveform

NODE = "v(node)"
FIRE = "v(xpixel.fire)"
PULSE = "v(xpixel.pulse)"
VRESET = "v(vreset)"
REQ = "v(req)"
ACK = "v(ack)"
SUPPLY = "i(vdd)"

RAMP_END = 1e-6  # end of the supply ramp in the startup deck


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff")
    return value


def supply():
    return float(environment("SIGNOFF_VDD"))


def record(name, columns):
    return waveform.load(Path(environment("SIGNOFF_DIR")) / name, columns)


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def pulse_rises(data, vdd):
    rises = measure.crossings(data["time"], data[PULSE], vdd / 2, "rise")
    if rises.size < 2:
        raise BenchError(f"only {rises.size} reset pulses in the record, two are needed")
    return rises


def cut(data, stop):
    """The record up to stop."""
    keep = data["time"] <= stop
    return {name: values[keep] for name, values in data.items()}


def settled(data, vdd, margin=5e-9):
    """The record up to margin after the last pulse's end, so that it never ends inside a spike.

    A pulse that ends less than margin before the record does is dropped with its spike.
    """
    time = data["time"]
    falls = measure.crossings(time, data[PULSE], vdd / 2, "fall")
    rises = measure.crossings(time, data[PULSE], vdd / 2, "rise")
    complete = falls[falls + margin <= time[-1]]
    if not complete.size:
        raise BenchError("no reset pulse ends early enough in the record")
    later = rises[rises > complete[-1]]
    stop = complete[-1] + margin
    if later.size and later[0] <= stop:
        raise BenchError("a pulse starts within the margin after the last complete one")
    return cut(data, stop)


# SPIKING

def spiking():
    vdd = supply()
    sweep = record("spiking_10n.txt", ["v(trip_node)", "v(xtrip.fire)"])
    # Two ramps of the held copy, at 0.5 and 0.25 mV/us. The lag is proportional to
    # the slope, so the slower ramp's lag equals the difference between the two trips.
    trips = measure.ramp_trips(sweep["time"], sweep["v(trip_node)"], sweep["v(xtrip.fire)"], vdd)
    if trips.size != 2:
        raise BenchError(f"the trip copy fired on {trips.size} ramps, two are needed")
    trip = trips[1]
    report("trip_v", trip)
    resolution = abs(trips[0] - trips[1])
    report("trip_resolution_mv", resolution * 1e3)

    columns = [NODE, FIRE, PULSE, VRESET]
    runs = {current: record(f"spiking_{label}.txt", columns)
            for current, label in ((10e-9, "10n"), (200e-9, "200n"), (1e-6, "1u"))}

    report("vreset_v", float(np.median(runs[10e-9][VRESET])))

    period = {}
    dead = {}
    overshoot = {}
    margin = []
    for current, data in runs.items():
        label = f"{current * 1e9:g}na"
        period[current] = measure.mean_period(pulse_rises(data, vdd), skip=0)
        data = settled(data, vdd)
        t, node, pulse = data["time"], data[NODE], data[PULSE]

        overshoot[current] = measure.overshoots(t, node, pulse, trip, vdd).max()
        report(f"overshoot_{label}_mv", overshoot[current] * 1e3)
        margin.append(measure.fire_to_pulse_end(t, data[FIRE], pulse, vdd).min())

        if current == 10e-9:
            # The node's slope just under the trip turns the reference's resolution into time.
            crossing = measure.crossings(t, node, trip, "rise")[0]
            below = (t > crossing - 30e-9) & (t < crossing - 5e-9)
            slope = np.polyfit(t[below], node[below], 1)[0] if np.count_nonzero(below) > 2 else 0.0
            if slope <= 0:
                raise BenchError("the node does not climb under the trip at 10 nA")
            report("trip_resolution_10na_ns", resolution / slope * 1e9)

        times = measure.dead_times(t, node, pulse, trip, vdd)
        report(f"dead_time_{label}_ns", times.max() * 1e9)
        dead[current] = times.max()

        # Segments of the longest spike: trip to fire, fire to the switch on, the reset.
        segments = measure.dead_time_segments(t, node, data[FIRE], pulse, trip, vdd)[np.argmax(times)]
        for name, value in zip(("trip_to_fire", "fire_to_switch", "switch_to_settled"), segments):
            report(f"{name}_{label}_ns", value * 1e9)
        report("amplifier_edges_per_spike", measure.edges_per_spike(t, data[FIRE], pulse, vdd))

    lost = measure.lost_time(period[1e-6], period[10e-9], 1e-6, 10e-9)
    report("dead_time_ns", max(dead.values()) * 1e9)
    report("rate_ratio", measure.rate_ratio(period[1e-6], period[10e-9], 1e-6, 10e-9))
    report("lost_time_ns", lost * 1e9)

    # The sensor current is lost for the whole dead time, so the two must agree.
    report("dead_less_lost_ns", (dead[1e-6] - lost) * 1e9)
    report("fire_to_pulse_end_ns", min(margin) * 1e9)

    slow = settled(runs[10e-9], vdd)
    steps = measure.reset_steps(slow["time"], slow[NODE], slow[PULSE], vdd, settle=1e-9)
    report("reset_step_mv", steps[np.argmax(np.abs(steps))] * 1e3)


# HILLOCK

STAGE_SWING = 0.29  # node swing below the trip, as the reset sets it
TRIP_MARGIN = 0.5e-3  # under the trip, on the branch the node approaches from


def hillock():
    vdd = supply()
    sweep = record("hillock_dc.txt", [])
    columns = list(sweep)
    if len(columns) != 4:
        raise BenchError(f"hillock_dc.txt holds {len(columns)} columns, four are needed")
    node, fire, starve, stage = (sweep[name] for name in columns)
    trip = measure.trip_voltage(node, fire, vdd)
    report("trip_v", trip)

    # Device currents are read only on the schematic, so each must be a real number.
    # The currents are read just under the trip, on the side the node comes from.
    below = trip - TRIP_MARGIN
    current = float(np.interp(below, node, np.abs(stage)))
    report("stage_current_ua", current * 1e6)
    report("starve_current_ua", float(np.interp(below, node, np.abs(starve))) * 1e6)
    report("idle_current_na", float(np.interp(trip - STAGE_SWING, node, np.abs(stage))) * 1e9)

    ramp = record("hillock_ramp.txt", ["v(node)", "v(fire)"])
    crossing = measure.crossings(ramp["time"], ramp["v(node)"], trip, "rise")
    fired = measure.crossings(ramp["time"], ramp["v(fire)"], vdd / 2, "rise")
    if crossing.size != 1 or fired.size != 1:
        raise BenchError(f"the ramp crosses the trip {crossing.size} times and fire rises {fired.size} times")
    report("ramp_lag_ns", (fired[0] - crossing[0]) * 1e9)


# RESET LEVEL

def reset_level():
    vdd = supply()
    for code in (0, 15):
        data = record(f"reset_level_{code}.txt", [NODE, PULSE, VRESET])
        levels = measure.opening_levels(data["time"], data[NODE], data[PULSE], vdd)[1:]
        if not levels.size:
            raise BenchError(f"code {code}: one complete pulse after the first is needed")
        report(f"opening_level_code{code}_mv", (levels.mean() - float(np.median(data[VRESET]))) * 1e3)
        period = measure.mean_period(pulse_rises(data, vdd))
        report(f"charge_code{code}_fc", measure.charge_per_spike(200e-9, period) * 1e15)


# POWER BREAKDOWN

POWER_COLUMNS = {
    "first_stage": ["@n.xhillock.xmstarve.nsg13_lv_pmos[ids]", "@n.xhillock.xmpullup.nsg13_lv_pmos[ids]"],
    "sense_stage": ["@n.xhillock.xmsense.nsg13_lv_pmos[ids]"],
    "reset_driver": ["@n.xoneshot.xmppulse.nsg13_lv_pmos[ids]"],
}


def power():
    vdd = supply()
    columns = ["v(pulse)", "i(vdd)", "i(vhillock)", "i(voneshot)", "i(vhandshake)"]
    columns += [name for names in POWER_COLUMNS.values() for name in names]
    data = record("power.txt", columns)
    rises = pulse_rises({**data, PULSE: data["v(pulse)"]}, vdd)
    start, stop = rises[1], rises[-1]

    # The block sources sit between vdd and each block and read the block's current
    # as positive, like the PMOS drain currents; vdd reads negative while it delivers.
    def watts(*names):
        return sum(measure.average_power(data["time"], -data[name] if name == "i(vdd)" else data[name],
                                         vdd, start, stop) for name in names)

    parts = {name: watts(*names) for name, names in POWER_COLUMNS.items()}
    parts["buffers"] = watts("i(vhillock)") - parts["first_stage"] - parts["sense_stage"]
    parts["oneshot"] = watts("i(voneshot)") - parts["reset_driver"]
    parts["handshake"] = watts("i(vhandshake)")
    for name, value in parts.items():
        report(f"{name}_uw", value * 1e6)
    report("total_uw", watts("i(vdd)") * 1e6)


# EVENTS

def handshakes_per_reset(data, vdd):
    """Worst count of handshakes between two resets, every interval complete."""
    rises = pulse_rises(data, vdd)
    whole = cut(data, rises[-1])
    counts = measure.handshake_counts(whole["time"], whole[PULSE], whole[REQ], whole[ACK], vdd)
    return measure.worst_from_one(counts), rises


def events():
    vdd = supply()
    for current, label in ((10e-9, "10n"), (100e-9, "100n"), (1e-6, "1u")):
        data = record(f"events_{label}.txt", [PULSE, REQ, ACK, SUPPLY])
        worst, rises = handshakes_per_reset(data, vdd)
        report("events_per_spike", worst)

        if current == 100e-9:
            report("charge_fc", charge_at_100na(rises))

    # The deck's walk from code 8 towards 60 fC, code 8 being the run above.
    folder = Path(environment("SIGNOFF_DIR"))
    runs = {8: folder / "events_100n.txt"}
    for path in folder.glob("events_100n_code*.txt"):
        runs[int(path.stem.removeprefix("events_100n_code"))] = path
    records = {code: waveform.load(path, [PULSE, SUPPLY]) for code, path in runs.items()}
    rises = {code: pulse_rises(data, vdd) for code, data in records.items()}
    charges = {code: charge_at_100na(times) for code, times in rises.items()}
    code = search.nearest_measured_code(charges)
    report("power_code", code)
    report("power_charge_fc", charges[code])

    data, times = records[code], rises[code]
    power = measure.average_power(data["time"], -data[SUPPLY], vdd, times[0], times[-1])
    report("power_uw", power * 1e6)


def charge_at_100na(rises):
    return measure.charge_per_spike(100e-9, measure.mean_period(rises, skip=0)) * 1e15


# HANDSHAKES UNDER MISMATCH

def handshakes():
    vdd = supply()
    for current, label in ((100e-9, "100n"), (1e-6, "1u")):
        worst, rises = handshakes_per_reset(record(f"handshakes_{label}.txt", [PULSE, REQ, ACK]), vdd)
        report("events_per_spike", worst)

        # The sample's own charge shows that its mismatch acts.
        if current == 100e-9:
            report("charge_fc", measure.charge_per_spike(current, measure.mean_period(rises, skip=0)) * 1e15)


# STARTUP

def startup():
    vdd = supply()
    for current in ("100n", "1u"):
        for node in (0, 1):
            for latch in (0, 1):
                name = f"startup_{current}_node_{node}_latch_{latch}.txt"
                data = record(name, [PULSE, REQ, ACK])
                first = measure.first_event_after_reset(
                    data["time"], data[PULSE], data[REQ], data[ACK], vdd, RAMP_END)
                if first is None:
                    end = data["time"][-1] * 1e6
                    raise BenchError(f"{name}: no completed event follows a node reset up to {end:.4g} us")
                report("first_event_us", first * 1e6)


# LEAKAGE

def leakage():
    vdd = supply()
    data = record("leakage.txt", ["i(bhold)", PULSE])
    t, current = data["time"], data["i(bhold)"]

    # A reset while the node is held would be read as leakage.
    if measure.crossings(t, data[PULSE], vdd / 2, "rise").size:
        raise BenchError("the pixel fired while its node was held")

    levels = (2e-6, 4e-6, 6e-6, 8e-6)  # ends of the held steps in the deck
    worst = 0.0
    for end in levels:
        window = (t > end - 0.2e-6) & (t <= end)
        if np.count_nonzero(window) < 2:
            raise BenchError(f"no samples in the window ending at {end:g} s")
        value = float(np.mean(current[window]))
        report("node_current_pa", value * 1e12)
        worst = max(worst, abs(value))
    report("leakage_pa", worst * 1e12)


# SPREAD

def spread():
    vdd = supply()
    data = record("spread.txt", [PULSE])
    period = measure.mean_period(pulse_rises(data, vdd), skip=0)
    report("charge_fc", measure.charge_per_spike(200e-9, period) * 1e15)


BENCHES = {
    "hillock": hillock,
    "power": power,
    "reset_level": reset_level,
    "spiking": spiking,
    "events": events,
    "handshakes": handshakes,
    "startup": startup,
    "leakage": leakage,
    "spread": spread,
}


def dispatch(module, benches, argv):
    """Runs the bench named in argv; any failure to measure exits non-zero."""
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m {module} {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    try:
        benches[argv[1]]()
    except (BenchError, ValueError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(dispatch("keenspike.bench", BENCHES, sys.argv))
