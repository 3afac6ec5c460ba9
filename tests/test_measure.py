import numpy as np
import pytest

from keenspike import measure

NS = 1e-9
US = 1e-6
VDD = 1.2
V_RESET = 0.40
V_TRIP = 0.70
END_NS = 130.0


# SIGNAL BUILDERS

def grid(end_ns=END_NS):
    return np.arange(0.0, end_ns, 0.01) * NS


def pwl(t, points):
    times, values = zip(*points)
    return np.interp(t, np.array(times) * NS, values)


def logic(t, *highs):
    """Logic signal high over each (on, off) in ns, with 0.1 ns edges crossing vdd/2 at on + 0.05."""
    points = [(0.0, 0.0)]
    for on, off in highs:
        points += [(on, 0.0), (on + 0.1, VDD), (off, VDD), (off + 0.1, 0.0)]
    return pwl(t, points)


def spike(start, peak, undershoot=False):
    """Node and pulse points of one spike: node ramps at 10 mV/ns from vreset,
    crossing v_trip 30 ns after start; the pulse rises at the peak and falls
    through vdd/2 1.55 ns later."""
    top = start + (peak - V_RESET) / 0.01
    node = [(start, V_RESET), (top, peak)]
    node += [(top + 0.5, 0.38), (top + 1.0, V_RESET)] if undershoot else [(top + 0.5, V_RESET)]
    pulse = [(top - 0.1, 0.0), (top, VDD), (top + 1.5, VDD), (top + 1.6, 0.0)]
    return node, pulse


def train(*spikes, extra_pulse=None):
    t = grid()
    node_points, pulse_points = [(0.0, V_RESET)], [(0.0, 0.0)]
    for node, pulse in spikes:
        node_points += node
        pulse_points += pulse
    if extra_pulse is not None:
        pulse_points += [(extra_pulse, 0.0), (extra_pulse + 0.1, VDD), (extra_pulse + 1.5, VDD),
                         (extra_pulse + 1.6, 0.0)]
    return t, pwl(t, node_points), pwl(t, pulse_points)


# CROSSINGS

def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25 * NS])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([2.75 * NS])
    assert measure.crossings(t, v, 0.25, "both") == pytest.approx([0.25 * NS, 2.75 * NS])


def test_crossings_sample_at_level_counts_once():
    t = np.arange(7.0) * NS
    v = np.array([0.0, 0.5, 0.5, 1.0, 0.5, 0.0, 0.5])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([1 * NS])
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([4 * NS])


def test_crossings_touch_is_no_crossing():
    t = np.arange(3.0) * NS
    assert measure.crossings(t, np.array([0.0, 0.5, 0.0]), 0.5, "both").size == 0


@pytest.mark.parametrize("arguments", [
    (np.arange(3.0), np.zeros(4), 0.5, "rise"),
    (np.arange(1.0), np.zeros(1), 0.5, "rise"),
    (np.arange(3.0), np.zeros(3), 0.5, "up"),
    (np.array([0.0, 2.0, 1.0]), np.zeros(3), 0.5, "rise"),
    (np.arange(3.0), np.array([0.0, np.nan, 1.0]), 0.5, "rise"),
])
def test_crossings_bad_input(arguments):
    with pytest.raises(ValueError):
        measure.crossings(*arguments)


# SPIKE COUNTS AND PERIODS

def test_edges_per_spike():
    t = grid()
    pulse = logic(t, (10.5, 12), (50.5, 52), (90.5, 92))
    assert measure.edges_per_spike(t, logic(t, (10, 12), (50, 52), (90, 92)), pulse, VDD) == 2.0

    chatter = logic(t, (10, 12), (50, 51), (51.3, 52), (90, 92))
    assert measure.edges_per_spike(t, chatter, pulse, VDD) == pytest.approx(8 / 3)

    with pytest.raises(ValueError):
        measure.edges_per_spike(t, chatter, np.zeros_like(t), VDD)


def test_periods():
    events = np.array([0.0, 5.0, 15.0, 25.0, 35.0]) * NS
    assert measure.periods(events) == pytest.approx(np.array([5.0, 10.0, 10.0, 10.0]) * NS)
    assert measure.mean_period(events) == pytest.approx(10.0 * NS)
    assert measure.mean_period(events, skip=0) == pytest.approx(8.75 * NS)

    with pytest.raises(ValueError):
        measure.periods([1.0 * NS])
    with pytest.raises(ValueError):
        measure.periods(np.array([0.0, 5.0, 4.0]) * NS)
    with pytest.raises(ValueError):
        measure.mean_period(np.array([0.0, 5.0]) * NS, skip=1)


def test_charge_and_linearity():
    assert measure.charge_per_spike(100e-9, 600 * NS) == pytest.approx(60e-15)

    ideal_high, low = 60 * NS, 6 * US
    assert measure.rate_ratio(ideal_high, low, 1e-6, 10e-9) == pytest.approx(1.0)
    assert measure.rate_ratio(65 * NS, low, 1e-6, 10e-9) == pytest.approx(60 / 65)
    assert measure.lost_time(65 * NS, low, 1e-6, 10e-9) == pytest.approx(5 * NS)
    assert measure.lost_time(55 * NS, low, 1e-6, 10e-9) == pytest.approx(-5 * NS)

    with pytest.raises(ValueError):
        measure.charge_per_spike(0.0, 600 * NS)
    with pytest.raises(ValueError):
        measure.charge_per_spike(-100e-9, 600 * NS)
    with pytest.raises(ValueError):
        measure.rate_ratio(low, ideal_high, 10e-9, 1e-6)
    with pytest.raises(ValueError):
        measure.lost_time(ideal_high, float("nan"), 1e-6, 10e-9)


# AMPLIFIER

def test_trip_voltage():
    node = np.linspace(0.0, VDD, 121)
    fire = np.interp(node, [0.0, 0.60, 0.63, 0.90, 0.93, 1.00, 1.03],
                     [0.0, 0.0, VDD, VDD, 0.0, 0.0, VDD])
    assert measure.trip_voltage(node, fire, VDD) == pytest.approx(0.615)

    with pytest.raises(ValueError):
        measure.trip_voltage(node, VDD - np.interp(node, [0.6, 0.63], [0.0, VDD]), VDD)
    with pytest.raises(ValueError):
        measure.trip_voltage(node[::-1], fire[::-1], VDD)



def test_ramp_trips():
    t = np.linspace(0.0, 20e-6, 20001)
    ramp = np.where(t < 10e-6, 0.600 + 2e3 * t, 0.605 + 1e3 * (t - 10e-6))
    node = np.where(t < 19e-6, ramp, ramp - 0.1)
    fire = np.zeros_like(t)
    fire[(t >= 6.55e-6) & (t < 6.6e-6)] = VDD
    fire[(t >= 17.2e-6) & (t < 17.3e-6)] = VDD
    # crossings half a step after the first high sample
    assert measure.ramp_trips(t, node, fire, VDD) == pytest.approx([0.6131, 0.6122], abs=2e-6)

    # the copy fires on the node's step
    stepped = fire.copy()
    stepped[(t >= 10.0e-6) & (t < 10.01e-6)] = VDD
    with pytest.raises(ValueError):
        measure.ramp_trips(t, node, stepped, VDD)
    with pytest.raises(ValueError):
        measure.ramp_trips(t, node[:-5], fire, VDD)
    with pytest.raises(ValueError):
        measure.ramp_trips(t, node, np.full_like(t, np.nan), VDD)


# RESET

def test_dead_times_to_switch_off():
    t, node, pulse = train(spike(0, 0.71), spike(40, 0.73))
    expected = np.array([1.0 + 1.55, 3.0 + 1.55]) * NS
    assert measure.dead_times(t, node, pulse, V_TRIP, VDD) == pytest.approx(expected, rel=1e-6)

    t, node, pulse = train(spike(0, 0.73), spike(40, 0.71))
    assert measure.dead_times(t, node, pulse, V_TRIP, VDD) == pytest.approx(expected[::-1], rel=1e-6)


def test_dead_times_from_first_trip_crossing():
    node = [(0, V_RESET), (30.5, 0.705), (31.5, 0.695), (32, 0.71), (32.5, V_RESET)]
    pulse = [(31.9, 0.0), (32, VDD), (33.5, VDD), (33.6, 0.0)]
    t, node, pulse = train((node, pulse))
    expected = 33.55 - 30.5 * (0.70 - V_RESET) / (0.705 - V_RESET)
    assert measure.dead_times(t, node, pulse, V_TRIP, VDD) == pytest.approx([expected * NS], rel=1e-6)


def test_dead_times_settling_after_switch_off():
    node_points, pulse_points = spike(0, 0.71)
    top = node_points[1][0]
    node_points += [(top + 1.6, V_RESET - 0.03), (top + 2.0, V_RESET - 0.005)]
    t, node, pulse = train((node_points, pulse_points))
    settled = top + 1.6 + 0.4 * 0.6
    assert measure.dead_times(t, node, pulse, V_TRIP, VDD) == pytest.approx([(settled - 30) * NS], rel=1e-6)


def test_dead_times_node_integrating_at_once():
    node_points, pulse_points = spike(0, 0.71)
    top = node_points[1][0]
    node_points += [(top + 1.55, V_RESET), (top + 11.55, V_RESET + 0.1)]
    t, node, pulse = train((node_points, pulse_points))
    assert measure.dead_times(t, node, pulse, V_TRIP, VDD) == pytest.approx([2.55 * NS], rel=1e-6)


def test_dead_time_segments():
    t, node, pulse = train(spike(0, 0.71), spike(40, 0.73))
    fire = logic(t, (30.2, 31.5), (72.5, 73.5))
    rows = measure.dead_time_segments(t, node, fire, pulse, V_TRIP, VDD)
    expected = np.array([[0.25, 0.70, 1.60], [2.55, 0.40, 1.60]]) * NS
    assert rows == pytest.approx(expected, rel=1e-6)
    assert rows.sum(axis=1) == pytest.approx(measure.dead_times(t, node, pulse, V_TRIP, VDD), rel=1e-6)

    t, node, pulse = train(spike(0, 0.73), spike(40, 0.71))
    fire = logic(t, (32.5, 33.5), (70.2, 71.5))
    rows = measure.dead_time_segments(t, node, fire, pulse, V_TRIP, VDD)
    assert rows == pytest.approx(expected[::-1], rel=1e-6)


def test_dead_time_segments_fire_before_trip():
    t, node, pulse = train(spike(0, 0.71))
    fire = logic(t, (29.8, 31.5))
    rows = measure.dead_time_segments(t, node, fire, pulse, V_TRIP, VDD)
    assert rows == pytest.approx(np.array([[-0.15, 1.10, 1.60]]) * NS, rel=1e-6)


def test_dead_time_segments_failures():
    t, node, pulse = train(spike(0, 0.71))
    with pytest.raises(ValueError, match="does not rise"):
        measure.dead_time_segments(t, node, np.zeros_like(t), pulse, V_TRIP, VDD)
    with pytest.raises(ValueError):
        measure.dead_time_segments(t, node, logic(t, (30.2, 31.5))[:-1], pulse, V_TRIP, VDD)


def test_dead_times_failures():
    t, node, pulse = train(spike(0, 0.71), extra_pulse=90)
    with pytest.raises(ValueError, match="no rising crossing"):
        measure.dead_times(t, node, pulse, V_TRIP, VDD)

    node_points, pulse_points = spike(0, 0.71)
    top = node_points[1][0]
    node_points += [(top + 1.6, V_RESET - 0.08), (top + 3.5, V_RESET)]
    t, node, pulse = train((node_points, pulse_points))
    with pytest.raises(ValueError, match="still settling"):
        measure.dead_times(t, node, pulse, V_TRIP, VDD)

    t, node, pulse = train(spike(0, 0.71))
    short = t <= (31.0 + 1.55 + 2.0) * NS
    with pytest.raises(ValueError, match="no room"):
        measure.dead_times(t[short], node[short], pulse[short], V_TRIP, VDD)

    with pytest.raises(ValueError):
        measure.dead_times(t, node[:-1], pulse, V_TRIP, VDD)


def test_overshoots():
    t, node, pulse = train(spike(0, 0.71, undershoot=True), spike(40, 0.73))
    assert measure.overshoots(t, node, pulse, V_TRIP, VDD) == pytest.approx([0.01, 0.03])

    t, node, pulse = train(spike(0, 0.73), spike(40, 0.71))
    assert measure.overshoots(t, node, pulse, V_TRIP, VDD) == pytest.approx([0.03, 0.01])

    t, node, pulse = train(spike(0, 0.71), extra_pulse=90)
    with pytest.raises(ValueError):
        measure.overshoots(t, node, pulse, V_TRIP, VDD)


def test_fire_to_pulse_end():
    t = grid()
    pulse = logic(t, (31.0, 32.5), (71.0, 72.5))
    fire = logic(t, (30.8, 31.95), (70.8, 74.95))
    assert measure.fire_to_pulse_end(t, fire, pulse, VDD) == pytest.approx(np.array([0.55, -2.45]) * NS)

    stuck = logic(t, (30.8, 31.95), (70.8, END_NS))
    with pytest.raises(ValueError):
        measure.fire_to_pulse_end(t, stuck, pulse, VDD)


def test_reset_steps():
    t = grid()
    pulse = logic(t, (31.0, 32.5), (71.0, 72.5))
    node = pwl(t, [(0, 0.395), (32.51, 0.40), (32.6, 0.42), (72.51, 0.42), (72.6, 0.41)])
    assert measure.reset_steps(t, node, pulse, VDD, 0.5 * NS) == pytest.approx([0.02, -0.01])

    runt = pulse.copy()
    runt[t > 60 * NS] *= 0.8
    with pytest.raises(ValueError, match="0.9 vdd"):
        measure.reset_steps(t, node, runt, VDD, 0.5 * NS)


def test_reset_steps_drops_pulse_at_record_end():
    t = grid(73.0)
    pulse = logic(t, (31.0, 32.5), (71.0, 72.5))
    node = pwl(t, [(0, 0.40), (32.51, 0.40), (32.6, 0.42)])
    assert measure.reset_steps(t, node, pulse, VDD, 0.5 * NS) == pytest.approx([0.02])

    with pytest.raises(ValueError):
        measure.reset_steps(t, node, pulse, VDD, 50 * NS)


# HANDSHAKE

def handshake_signals():
    t = grid()
    pulse = logic(t, (10, 11.5), (50, 51.5), (90, 91.5))
    req_highs = [(2, 4), (12, 16), (52, 56), (60, 64), (92, 96), (120, 125)]
    ack_highs = [(3, 5), (14, 18), (54, 58), (62, 66), (97, 99), (122, END_NS)]
    return t, pulse, req_highs, ack_highs


def test_handshake_counts():
    t, pulse, req_highs, ack_highs = handshake_signals()
    req, ack = logic(t, *req_highs), logic(t, *ack_highs)
    assert measure.handshake_counts(t, pulse, req, ack, VDD).tolist() == [1, 2, 0]
    assert measure.handshake_counts(t, pulse, ack, req, VDD).tolist() == [0, 0, 0]


def test_handshake_ack_falls_first():
    t, pulse, req_highs, ack_highs = handshake_signals()
    req_highs[2] = (52, 58)
    ack_highs[2] = (54, 56)
    counts = measure.handshake_counts(t, pulse, logic(t, *req_highs), logic(t, *ack_highs), VDD)
    assert counts.tolist() == [1, 1, 0]


def test_handshake_simultaneous_edges_break():
    t, pulse, req_highs, ack_highs = handshake_signals()
    ack_highs[1] = (12, 18)
    counts = measure.handshake_counts(t, pulse, logic(t, *req_highs), logic(t, *ack_highs), VDD)
    assert counts.tolist() == [0, 2, 0]


def test_handshake_counts_no_pulse():
    t, pulse, req_highs, ack_highs = handshake_signals()
    with pytest.raises(ValueError):
        measure.handshake_counts(t, np.zeros_like(t), logic(t, *req_highs), logic(t, *ack_highs), VDD)


@pytest.mark.parametrize("values, worst", [
    ([1, 1, 3, 0.5], 3),
    ([1, 0.5, 1, 3], 3),
    ([1, -1, 2], -1),
    ([1, 2, -1], -1),
    ([0, 2], 0),
    ([2, 0], 2),
    (np.array([1, 1, 1]), 1),
])
def test_worst_from_one(values, worst):
    assert measure.worst_from_one(values) == worst


def test_worst_from_one_bad_input():
    with pytest.raises(ValueError):
        measure.worst_from_one([])
    with pytest.raises(ValueError):
        measure.worst_from_one([1.0, float("nan")])


def test_first_event_after_reset():
    t = grid(400.0)
    pulse = logic(t, (50, 51.5), (200, 201.5))
    req = logic(t, (60, 70), (150, 170), (210, 230))
    ack = logic(t, (65, 75), (160, 180), (220, 240))

    # the second handshake answers no reset of its own
    assert measure.first_event_after_reset(t, pulse, req, ack, VDD, 100 * NS) == pytest.approx(140.05 * NS)
    assert measure.first_event_after_reset(t, pulse, req, ack, VDD, 70 * NS) == pytest.approx(5.05 * NS)
    assert measure.first_event_after_reset(t, pulse, req, ack, VDD, 205 * NS) == pytest.approx(35.05 * NS)
    assert measure.first_event_after_reset(t, pulse, req, ack, VDD, 241 * NS) is None

    early = logic(t, (60, 70), (150, 170))
    assert measure.first_event_after_reset(t, pulse, early, ack, VDD, 100 * NS) is None

    with pytest.raises(ValueError):
        measure.first_event_after_reset(t, pulse, req, ack, VDD, 500 * NS)


def test_first_event_after_reset_ignores_a_latch_started_set():
    t = grid(400.0)
    pulse = logic(t, (50, 51.5))
    req = logic(t, (10, 20), (60, 70))
    ack = logic(t, (15, 25), (65, 75))
    assert measure.first_event_after_reset(t, pulse, req, ack, VDD, 0.0) == pytest.approx(75.05 * NS)
    no_reset = logic(t)
    assert measure.first_event_after_reset(t, no_reset, req, ack, VDD, 0.0) is None


# POWER

def test_average_power():
    t = np.array([0.0, 3.0, 10.0]) * US
    ramp = np.array([0.0, 0.6, 2.0]) * 1e-6
    assert measure.average_power(t, ramp, VDD, 2 * US, 6 * US) == pytest.approx(0.96e-6)
    assert measure.average_power(t, np.full(3, 1e-6), VDD, 0.0, 10 * US) == pytest.approx(1.2e-6)

    t = np.array([0.0, 5.0, 5.0, 10.0]) * US
    step = np.array([0.0, 0.0, 2.0, 2.0]) * 1e-6
    assert measure.average_power(t, step, VDD, 4 * US, 6 * US) == pytest.approx(1.2e-6)
    assert measure.average_power(t, step, VDD, 5 * US, 10 * US) == pytest.approx(2.4e-6)


@pytest.mark.parametrize("current, start, stop", [
    (-1e-6, 0.0, 10 * US),
    (1e-6, 6 * US, 4 * US),
    (1e-6, 0.0, 11 * US),
])
def test_average_power_bad_input(current, start, stop):
    t = np.array([0.0, 10.0]) * US
    with pytest.raises(ValueError):
        measure.average_power(t, np.full(2, current), VDD, start, stop)


def test_opening_levels():
    t, node, pulse = train(spike(0, 0.71), spike(40, 0.73))
    node = node + np.interp(t, [0.0, 60 * NS, 61 * NS, END_NS * NS], [0.0, 0.0, 0.02, 0.02])
    # The pulse's falling edge crosses 0.9 vdd 1.51 ns after each peak, where the node is back at vreset.
    assert measure.opening_levels(t, node, pulse, VDD) == pytest.approx([V_RESET, V_RESET + 0.02], abs=1e-9)

    t, node, pulse = train(spike(0, 0.73), spike(40, 0.71))
    node = node + np.interp(t, [0.0, 30 * NS, 31 * NS, END_NS * NS], [0.0, 0.0, 0.02, 0.02])
    assert measure.opening_levels(t, node, pulse, VDD) == pytest.approx([V_RESET + 0.02, V_RESET + 0.02], abs=1e-9)


def test_opening_levels_failures():
    t, node, pulse = train(spike(0, 0.71))
    with pytest.raises(ValueError, match="0.9 vdd"):
        measure.opening_levels(t, node, pulse * 0.8, VDD)
    with pytest.raises(ValueError, match="no complete pulse"):
        measure.opening_levels(t, node, np.zeros_like(t), VDD)
    with pytest.raises(ValueError):
        measure.opening_levels(t[:-1], node, pulse, VDD)
