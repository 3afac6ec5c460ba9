import pytest

from keenspike import model
from keenspike.transistors import CHECK_CODE, FIT_CODES, HIGH_CURRENT, REFERENCE_CURRENT

GROUPS = (2.4e-15, 4.8e-15, 9.6e-15, 19.2e-15)
PIXEL = model.Parameters(40.6e-15, GROUPS, -0.03e-15, -0.8e-15, 5e-9, 80e-12)
LINEAR = model.Parameters(40.6e-15, GROUPS, 0.0, 0.0, 5e-9, 0.0)


def measured(parameters, extra=()):
    """Charge per spike (input over rate) as the transistor runs would give it."""
    runs = [(code, REFERENCE_CURRENT) for code in FIT_CODES] + [(CHECK_CODE, HIGH_CURRENT), *extra]
    return {(code, current): current / parameters.rate(current, code) for code, current in runs}


def test_fit_recovers_every_parameter():
    fitted = model.fit(measured(PIXEL), PIXEL.i_leak)
    assert fitted.q0 == pytest.approx(PIXEL.q0, rel=1e-9)
    assert fitted.dq == pytest.approx(PIXEL.dq, rel=1e-9)
    assert fitted.curvature == pytest.approx(PIXEL.curvature, rel=1e-6)
    assert fitted.dq12 == pytest.approx(PIXEL.dq12, rel=1e-6)
    assert fitted.t_dead == pytest.approx(PIXEL.t_dead, rel=1e-9)
    assert fitted.i_leak == PIXEL.i_leak


def test_charge_adds_groups_curvature_and_the_pair_of_bits_1_and_2():
    assert PIXEL.charge(0) == pytest.approx(40.6e-15)
    assert PIXEL.charge(8) == pytest.approx((40.6 + 19.2 - 0.03 * 64) * 1e-15)
    assert PIXEL.charge(5) == pytest.approx((40.6 + 2.4 + 9.6 - 0.03 * 25) * 1e-15)
    assert PIXEL.charge(6) == pytest.approx((40.6 + 4.8 + 9.6 - 0.03 * 36 - 0.8) * 1e-15)
    assert PIXEL.charge(15) == pytest.approx((40.6 + 36.0 - 0.03 * 225 - 0.8) * 1e-15)


def test_rate_follows_the_dead_time_and_the_leakage():
    current = 1e-6
    effective = current - 80e-12
    assert PIXEL.rate(current, 8) == pytest.approx(effective / (57.88e-15 + effective * 5e-9))
    assert PIXEL.rate(50e-12, 8) == 0.0


def test_dead_time_comes_from_the_two_currents_not_the_order_of_codes():
    slow = model.Parameters(40.6e-15, GROUPS, -0.03e-15, -0.8e-15, 10e-9, 0.0)
    fitted = model.fit(measured(slow), 0.0)
    assert fitted.t_dead == pytest.approx(10e-9, rel=1e-9)
    assert fitted.charge(8) == pytest.approx(slow.charge(8), rel=1e-9)


def test_ignoring_the_leakage_biases_the_charge():
    fitted = model.fit(measured(PIXEL), 0.0)
    assert fitted.charge(8) > PIXEL.charge(8)


def test_binary_weights_and_a_missing_unit():
    assert LINEAR.weight_error() == pytest.approx(0.0, abs=1e-12)
    assert LINEAR.lsb() == pytest.approx(2.4e-15)
    # the curvature and the pair term bend the steps, not the groups' weights
    assert PIXEL.weight_error() == pytest.approx(0.0, abs=1e-12)
    assert PIXEL.lsb() == pytest.approx((36.0 - 0.03 * 225 - 0.8) / 15 * 1e-15)
    short = model.Parameters(40.6e-15, (2.4e-15, 2.4e-15, 9.6e-15, 19.2e-15), 0.0, 0.0, 5e-9, 0.0)
    # one unit short in the two-unit group: 33.6 fC over 15 units is 2.24 fC a unit
    assert short.lsb() == pytest.approx(2.24e-15)
    assert short.weight_error() == pytest.approx(1 - 2.4 / 4.48, rel=1e-9)
    swapped = model.Parameters(40.6e-15, (4.8e-15, 2.4e-15, 9.6e-15, 19.2e-15), 0.0, 0.0, 5e-9, 0.0)
    assert swapped.weight_error() == pytest.approx(1.0, rel=1e-9)


def test_fit_refuses_a_missing_run_or_a_leakage_above_the_input():
    runs = measured(PIXEL)
    del runs[FIT_CODES[2], REFERENCE_CURRENT]
    with pytest.raises(ValueError):
        model.fit(runs, 0.0)
    with pytest.raises(ValueError):
        model.fit(measured(PIXEL), 300e-9)


def test_parameters_refuse_a_negative_dead_time_or_charge():
    with pytest.raises(ValueError):
        model.Parameters(40e-15, (2e-15, 4e-15, 8e-15, 16e-15), 0.0, 0.0, -1e-9, 0.0)
    with pytest.raises(ValueError):
        model.Parameters(1e-15, (-2e-15, 4e-15, 8e-15, 16e-15), 0.0, 0.0, 5e-9, 0.0)
    with pytest.raises(ValueError):
        model.Parameters(40e-15, (2e-15, 4e-15, 8e-15, 16e-15), -0.4e-15, 0.0, 5e-9, 0.0)
    with pytest.raises(ValueError):
        model.Parameters(40e-15, (2e-15, 4e-15, 8e-15), 0.0, 0.0, 5e-9, 0.0)


def test_card_names_every_parameter():
    card = PIXEL.card("pixel_model", 1.2)
    for name in ("q0=", "dq0=", "dq1=", "dq2=", "dq3=", "curvature=", "dq12=", "t_dead=", "i_leak=", "vdd=1.2"):
        assert name in card
    assert "keenspike_pixel" in card


def test_fit_codes_span_the_range():
    assert {0, CHECK_CODE, 15} <= set(FIT_CODES)
    assert len(FIT_CODES) > len(model.terms(0))


def test_concave_charge_is_held_at_every_code():
    def charge(code):
        return (44e-15 + 2.8e-15 * code - 0.06e-15 * code ** 2) + 200e-9 * 4e-9

    runs = {(code, REFERENCE_CURRENT): charge(code) for code in FIT_CODES}
    runs[CHECK_CODE, HIGH_CURRENT] = charge(CHECK_CODE) - 200e-9 * 4e-9 + 1e-6 * 4e-9
    fitted = model.fit(runs, 0.0)
    assert fitted.t_dead == pytest.approx(4e-9, rel=1e-6)
    assert fitted.curvature == pytest.approx(-0.06e-15, rel=1e-6)
    for code in range(16):
        assert fitted.charge(code) + 200e-9 * 4e-9 == pytest.approx(charge(code), rel=1e-9)


def test_a_step_outside_the_terms_is_shared_by_the_fit():
    # 0.4 fC more at code 5 alone: least squares over eight codes spreads it, so code 5 is
    # short of it and no code is off by more than it
    def charge(code):
        return PIXEL.charge(code) + (0.4e-15 if code == 5 else 0.0)

    runs = {(code, REFERENCE_CURRENT): charge(code) + REFERENCE_CURRENT * 5e-9 for code in FIT_CODES}
    runs[CHECK_CODE, HIGH_CURRENT] = charge(CHECK_CODE) + HIGH_CURRENT * 5e-9
    fitted = model.fit(runs, 0.0)
    errors = [fitted.charge(code) - charge(code) for code in range(16)]
    assert -0.4e-15 < errors[5] < 0
    assert max(abs(error) for error in errors) <= 0.4e-15
