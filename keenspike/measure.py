import numbers

import numpy as np

EDGES = ("rise", "fall", "both")


# INPUT CHECKS

def _scalar(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def _array(values, name, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} samples, at least {minimum} are needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds nan or inf")
    return array


def _signals(t, scale="t", **signals):
    t = _array(t, scale, minimum=2)
    if np.any(np.diff(t) < 0):
        raise ValueError(f"{scale} decreases")
    arrays = []
    for name, values in signals.items():
        array = _array(values, name, minimum=2)
        if array.size != t.size:
            raise ValueError(f"{name} has {array.size} samples, {scale} has {t.size}")
        arrays.append(array)
    return t, *arrays


# CROSSINGS

def _crossings(x, v, level):
    """Crossing positions along x and their directions (+1 rise, -1 fall).

    Samples exactly at the level take no side. A run of them between opposite
    sides is one crossing, placed at the first sample of the run; a run that
    returns to the side it left is no crossing.
    """
    side = np.sign(v - level)
    placed = np.flatnonzero(side != 0)
    before, after = placed[:-1], placed[1:]
    change = side[before] != side[after]
    before, after = before[change], after[change]

    adjacent = after == before + 1
    fraction = (level - v[before]) / (v[after] - v[before])
    interpolated = x[before] + fraction * (x[after] - x[before])
    first_exact = x[np.minimum(before + 1, x.size - 1)]
    position = np.where(adjacent, interpolated, first_exact)
    return position, side[after].astype(int)


def crossings(t, v, level, edge):
    """Times where v crosses level, edge 'rise', 'fall' or 'both'.

    Linear interpolation between samples. A sample exactly at the level counts
    once, at its own time; touching the level and going back is no crossing.
    """
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, got {edge!r}")
    level = _scalar(level, "level")
    t, v = _signals(t, v=v)

    position, direction = _crossings(t, v, level)
    if edge == "rise":
        return position[direction > 0]
    if edge == "fall":
        return position[direction < 0]
    return position


def _pulses(t, pulse, vdd):
    """Complete pulses as (rise, fall) pairs at vdd/2.

    A fall before the first rise and a rise without a fall at the end of the
    record are incomplete pulses and are dropped.
    """
    rises = crossings(t, pulse, vdd / 2, "rise")
    falls = crossings(t, pulse, vdd / 2, "fall")
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            pairs.append((rise, later[0]))
    return pairs


def _spikes(t, node, pulse, v_trip, vdd):
    """Complete spikes as (trip, rise, fall).

    trip is the first rising crossing of v_trip after the previous pulse's fall
    and at or before the pulse's rise: the node may dip back under v_trip while
    the amplifier switches and cross it again on the feedback's kick.
    """
    trips = crossings(t, node, v_trip, "rise")
    spikes = []
    previous_fall = -np.inf
    for rise, fall in _pulses(t, pulse, vdd):
        own = trips[(trips > previous_fall) & (trips <= rise)]
        if not own.size:
            raise ValueError(f"pulse rising at {rise:.6g} s has no rising crossing of v_trip before it")
        spikes.append((own[0], rise, fall))
        previous_fall = fall
    return spikes


# SPIKE COUNTS AND PERIODS

def edges_per_spike(t, fire, pulse, vdd):
    """Crossings of vdd/2 by fire, both edges, over the rising edges of pulse."""
    vdd = _scalar(vdd, "vdd", positive=True)
    t, fire, pulse = _signals(t, fire=fire, pulse=pulse)
    spikes = crossings(t, pulse, vdd / 2, "rise").size
    if spikes == 0:
        raise ValueError("pulse never rises")
    return crossings(t, fire, vdd / 2, "both").size / spikes


def periods(event_times):
    """Differences of successive event times, which must increase."""
    times = _array(event_times, "event_times", minimum=2)
    differences = np.diff(times)
    if np.any(differences <= 0):
        raise ValueError("event times do not increase")
    return differences


def mean_period(event_times, skip=1):
    """Mean of the periods left after dropping the first skip periods."""
    if isinstance(skip, bool) or not isinstance(skip, numbers.Integral) or skip < 0:
        raise ValueError(f"skip must be a non-negative integer, got {skip!r}")
    kept = periods(event_times)[skip:]
    if not kept.size:
        raise ValueError(f"no period left after skipping {skip}")
    return float(np.mean(kept))


def charge_per_spike(current, period):
    return _scalar(current, "current", positive=True) * _scalar(period, "period", positive=True)


def _two_currents(period_high, period_low, current_high, current_low):
    period_high = _scalar(period_high, "period_high", positive=True)
    period_low = _scalar(period_low, "period_low", positive=True)
    current_high = _scalar(current_high, "current_high", positive=True)
    current_low = _scalar(current_low, "current_low", positive=True)
    if current_high <= current_low:
        raise ValueError(f"current_high {current_high} is not above current_low {current_low}")
    return period_high, period_low, current_high, current_low


def rate_ratio(period_high, period_low, current_high, current_low):
    """Rate at the high current over (current ratio x rate at the low current)."""
    period_high, period_low, current_high, current_low = _two_currents(
        period_high, period_low, current_high, current_low)
    return (period_low * current_low) / (period_high * current_high)


def lost_time(period_high, period_low, current_high, current_low):
    """period_high - period_low x current_low / current_high; negative if faster than linear."""
    period_high, period_low, current_high, current_low = _two_currents(
        period_high, period_low, current_high, current_low)
    return period_high - period_low * current_low / current_high


# AMPLIFIER

def trip_voltage(node_sweep, fire_sweep, vdd):
    """Node voltage at the first rising crossing of vdd/2 by fire on an upward sweep.

    The amplifier has hysteresis, so only a sweep whose node voltage never
    decreases is accepted.
    """
    vdd = _scalar(vdd, "vdd", positive=True)
    node, fire = _signals(node_sweep, "node_sweep", fire_sweep=fire_sweep)
    position, direction = _crossings(node, fire, vdd / 2)
    rising = position[direction > 0]
    if not rising.size:
        raise ValueError("fire never rises through vdd/2 in the sweep")
    return float(rising[0])


def ramp_trips(t, node, fire, vdd, window=100e-9):
    """Node voltage at each rising crossing of vdd/2 by fire, for a held node
    that ramps up between steps down.

    The node is read at the crossing's time, and it must not have fallen over
    the window before the crossing, so a crossing on a step is an error.
    """
    vdd = _scalar(vdd, "vdd", positive=True)
    window = _scalar(window, "window", positive=True)
    t, node, fire = _signals(t, node=node, fire=fire)
    times = crossings(t, fire, vdd / 2, "rise")
    trips = []
    for time in times:
        span = (t >= time - window) & (t <= time)
        level = float(np.interp(time, t, node))
        if time - window < t[0] or np.any(np.diff(node[span]) < 0) or level < node[span].max():
            raise ValueError(f"the node does not rise steadily over {window:.3g} s before fire rises at {time:.6g} s")
        trips.append(level)
    return np.array(trips)


# RESET

def dead_times(t, node, pulse, v_trip, vdd, band=10e-3, fit_start=1e-9, fit_stop=3e-9):
    """Per complete spike, node rising through v_trip until the reset switch is
    off (pulse falling through vdd/2) and the node stays within band of the level
    from which it integrates again.

    That level is a straight line fitted to the node from fit_start to fit_stop
    after the pulse's fall and extended back over the spike, so a node that
    integrates at once is settled when the switch opens. The node must follow
    the line within band/2 inside the fit window, and the window must end before
    the record does.
    """
    vdd = _scalar(vdd, "vdd", positive=True)
    v_trip = _scalar(v_trip, "v_trip")
    band = _scalar(band, "band", positive=True)
    fit_start = _scalar(fit_start, "fit_start", positive=True)
    fit_stop = _scalar(fit_stop, "fit_stop", positive=True)
    if fit_stop <= fit_start:
        raise ValueError("fit_stop must lie after fit_start")
    t, node, pulse = _signals(t, node=node, pulse=pulse)
    rises = crossings(t, pulse, vdd / 2, "rise")

    result = []
    for trip, rise, fall in _spikes(t, node, pulse, v_trip, vdd):
        stop = fall + fit_stop
        later = rises[rises > fall]
        if stop > t[-1] or (later.size and stop >= later[0]):
            raise ValueError(f"no room to fit the node's level after the pulse ending at {fall:.6g} s")
        window = (t >= fall + fit_start) & (t <= stop)
        if np.count_nonzero(window) < 3:
            raise ValueError(f"fewer than three samples to fit after the pulse ending at {fall:.6g} s")
        slope, offset = np.polyfit(t[window], node[window], 1)
        if np.max(np.abs(node[window] - (slope * t[window] + offset))) > band / 2:
            raise ValueError(f"node still settling {fit_start:.3g} s after the pulse ending at {fall:.6g} s")

        span = np.flatnonzero((t >= trip) & (t <= stop))
        deviation = node[span] - (slope * t[span] + offset)
        outside = np.flatnonzero(np.abs(deviation) > band)
        if not outside.size:
            raise ValueError(f"node never leaves the band about its level after the pulse at {fall:.6g} s")
        last = outside[-1]
        before, after = span[last], span[last + 1]
        edge = np.sign(deviation[last]) * band
        fraction = (edge - deviation[last]) / (deviation[last + 1] - deviation[last])
        settled = t[before] + fraction * (t[after] - t[before])
        result.append(max(fall, settled) - trip)
    return np.array(result)


def dead_time_segments(t, node, fire, pulse, v_trip, vdd, **settling):
    """Per complete spike, the dead time of dead_times split at fire's rise and
    the pulse's rise (both through vdd/2): trip to fire, fire to the switch on,
    and the switch on until the dead time ends, as rows of three.

    fire's rise is its first rising crossing after the previous pulse's fall and
    at or before this pulse's rise. The first segment is negative when the
    amplifier switches before the node reaches v_trip.
    """
    totals = dead_times(t, node, pulse, v_trip, vdd, **settling)
    t, fire = _signals(t, fire=fire)
    rises = crossings(t, fire, _scalar(vdd, "vdd", positive=True) / 2, "rise")
    rows = []
    previous_fall = -np.inf
    for (trip, rise, fall), total in zip(_spikes(t, node, pulse, v_trip, vdd), totals):
        own = rises[(rises > previous_fall) & (rises <= rise)]
        if not own.size:
            raise ValueError(f"fire does not rise before the pulse rising at {rise:.6g} s")
        rows.append((own[0] - trip, rise - own[0], total - (rise - trip)))
        previous_fall = fall
    return np.array(rows).reshape(-1, 3)


def overshoots(t, node, pulse, v_trip, vdd):
    """Per complete pulse, the node maximum from the preceding rising crossing
    of v_trip to the pulse's fall, less v_trip."""
    vdd = _scalar(vdd, "vdd", positive=True)
    v_trip = _scalar(v_trip, "v_trip")
    t, node, pulse = _signals(t, node=node, pulse=pulse)

    result = []
    for trip, rise, fall in _spikes(t, node, pulse, v_trip, vdd):
        inside = node[(t >= trip) & (t <= fall)]
        peak = max(v_trip, np.interp(fall, t, node), inside.max(initial=-np.inf))
        result.append(peak - v_trip)
    return np.array(result)


def fire_to_pulse_end(t, fire, pulse, vdd):
    """Per complete pulse, pulse fall minus the fire fall (both at vdd/2).

    The fire fall is the first one after the pulse's rise and before the next
    pulse's rise; negative when fire falls after the pulse has ended.
    """
    vdd = _scalar(vdd, "vdd", positive=True)
    t, fire, pulse = _signals(t, fire=fire, pulse=pulse)
    fire_falls = crossings(t, fire, vdd / 2, "fall")
    rises = crossings(t, pulse, vdd / 2, "rise")

    result = []
    for rise, fall in _pulses(t, pulse, vdd):
        later_rises = rises[rises > rise]
        limit = later_rises[0] if later_rises.size else np.inf
        own = fire_falls[(fire_falls > rise) & (fire_falls < limit)]
        if not own.size:
            raise ValueError(f"fire does not fall after the pulse rising at {rise:.6g} s")
        result.append(fall - own[0])
    return np.array(result)


def reset_steps(t, node, pulse, vdd, settle):
    """Per pulse, node at (pulse fall through vdd/2 + settle) minus node at the
    pulse's fall through 0.9 vdd on the same edge.

    A pulse whose settle time lies past the end of the record is dropped; a
    pulse that never reaches 0.9 vdd raises.
    """
    vdd = _scalar(vdd, "vdd", positive=True)
    settle = _scalar(settle, "settle")
    if settle < 0:
        raise ValueError(f"settle must not be negative, got {settle}")
    t, node, pulse = _signals(t, node=node, pulse=pulse)
    high_falls = crossings(t, pulse, 0.9 * vdd, "fall")

    result = []
    for rise, fall in _pulses(t, pulse, vdd):
        if fall + settle > t[-1]:
            continue
        start = high_falls[(high_falls > rise) & (high_falls <= fall)]
        if not start.size:
            raise ValueError(f"pulse rising at {rise:.6g} s never reaches 0.9 vdd")
        result.append(np.interp(fall + settle, t, node) - np.interp(start[-1], t, node))
    if not result:
        raise ValueError("no pulse ends at least settle before the end of the record")
    return np.array(result)


def opening_levels(t, node, pulse, vdd):
    """Per complete pulse, the node where the pulse's falling edge crosses 0.9 vdd,
    as the reset switch starts to open."""
    vdd = _scalar(vdd, "vdd", positive=True)
    t, node, pulse = _signals(t, node=node, pulse=pulse)
    high_falls = crossings(t, pulse, 0.9 * vdd, "fall")
    result = []
    for rise, fall in _pulses(t, pulse, vdd):
        start = high_falls[(high_falls > rise) & (high_falls <= fall)]
        if not start.size:
            raise ValueError(f"pulse rising at {rise:.6g} s never reaches 0.9 vdd")
        result.append(np.interp(start[-1], t, node))
    if not result:
        raise ValueError("no complete pulse in the record")
    return np.array(result)


# HANDSHAKE

def _handshakes(t, req, ack, vdd):
    """Completed four-phase handshakes as (req rise, ack fall) pairs.

    Edges are taken in time order; an edge other than the one expected breaks
    the cycle in progress and starts none. Edges of req and ack at the same
    instant have no order, so they break the cycle in progress too.
    """
    level = vdd / 2
    edges = []
    for signal, values in (("req", req), ("ack", ack)):
        position, direction = _crossings(t, values, level)
        edges += [(time, signal, "rise" if d > 0 else "fall") for time, d in zip(position, direction)]
    edges.sort(key=lambda edge: edge[0])
    times = [edge[0] for edge in edges]

    sequence = [("req", "rise"), ("ack", "rise"), ("req", "fall"), ("ack", "fall")]
    completed = []
    step = 0
    start = None
    for i, (time, signal, kind) in enumerate(edges):
        tied = (i > 0 and times[i - 1] == time) or (i + 1 < len(edges) and times[i + 1] == time)
        if tied:
            step = 0
            continue
        if (signal, kind) == sequence[step]:
            if step == 0:
                start = time
            step += 1
            if step == 4:
                completed.append((start, time))
                step = 0
        else:
            step = 0
    return completed


def handshake_counts(t, pulse, req, ack, vdd):
    """Completed four-phase handshakes starting in each interval from a rising
    pulse edge to the next (the last one to the end of the record).

    A handshake starts at its req rise and counts only if it completes within
    the record. A handshake starting before the first pulse is not counted.
    """
    vdd = _scalar(vdd, "vdd", positive=True)
    t, pulse, req, ack = _signals(t, pulse=pulse, req=req, ack=ack)
    rises = crossings(t, pulse, vdd / 2, "rise")
    if not rises.size:
        raise ValueError("pulse never rises")

    starts = np.array([start for start, end in _handshakes(t, req, ack, vdd)])
    limits = np.append(rises[1:], np.inf)
    counts = [np.count_nonzero((starts >= low) & (starts < high)) for low, high in zip(rises, limits)]
    return np.array(counts, dtype=int)


def worst_from_one(values):
    """The value furthest from 1.0, the first one on a tie."""
    array = np.asarray(values)
    if array.ndim != 1 or not array.size:
        raise ValueError("values must be a non-empty one-dimensional sequence")
    distance = np.abs(_array(array, "values") - 1.0)
    return array[int(np.argmax(distance))].item()


def first_event_after_reset(t, pulse, req, ack, vdd, after):
    """Time from after to the completion (ack fall) of the first completed
    handshake that ends at or after after and answers a reset: its req rise
    follows a rising pulse edge with no other handshake started in between.
    None if there is none.

    A latch that starts set completes a handshake before any pulse, which
    therefore never counts.
    """
    vdd = _scalar(vdd, "vdd", positive=True)
    after = _scalar(after, "after")
    t, pulse, req, ack = _signals(t, pulse=pulse, req=req, ack=ack)
    if not t[0] <= after <= t[-1]:
        raise ValueError(f"after {after} lies outside the record")

    rises = crossings(t, pulse, vdd / 2, "rise")
    handshakes = _handshakes(t, req, ack, vdd)
    starts = np.array([start for start, end in handshakes])
    for start, end in handshakes:
        earlier = rises[rises < start]
        if not earlier.size:
            continue
        answered = np.count_nonzero((starts > earlier[-1]) & (starts < start))
        if answered == 0 and end >= after:
            return end - after
    return None


# POWER

def _interpolate(t, v, time, later):
    fraction = (time - t[later - 1]) / (t[later] - t[later - 1])
    return v[later - 1] + fraction * (v[later] - v[later - 1])


def _value_after(t, v, time):
    """Value just after time, which lies in [t[0], t[-1]): at a step written
    as two samples at one time, the later sample."""
    later = np.searchsorted(t, time, side="right")
    if t[later - 1] == time:
        return v[later - 1]
    return _interpolate(t, v, time, later)


def _value_before(t, v, time):
    """Value just before time, which lies in (t[0], t[-1]]: at a step written
    as two samples at one time, the earlier sample."""
    later = np.searchsorted(t, time, side="left")
    if t[later] == time:
        return v[later]
    return _interpolate(t, v, time, later)


def average_power(t, current, vdd, start, stop):
    """vdd times the trapezoidal mean of current (drawn from the supply) over [start, stop].

    A negative mean raises: ngspice reports the current of a supply source as
    negative while it delivers, so such a current has to be negated first.
    """
    vdd = _scalar(vdd, "vdd", positive=True)
    start = _scalar(start, "start")
    stop = _scalar(stop, "stop")
    t, current = _signals(t, current=current)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start}..{stop} is empty or outside the record {t[0]}..{t[-1]}")

    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[_value_after(t, current, start)], current[inside],
                             [_value_before(t, current, stop)]])
    mean = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (stop - start)
    if mean < 0:
        raise ValueError(f"mean supply current {mean:.4g} A is negative")
    return vdd * mean
