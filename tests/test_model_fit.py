import pytest

from keenspike import model
from keenspike.transistors import CHECK_CODE, FIT_CODES, HIGH_CURRENT, REFERENCE_CURRENT

PIXEL = model.Parameters(40.6e-15, (2.4e-15, 4.8e-15, 9.6e-15, 19.2e-15), 5e-9, 80e-12)


def measured(parameters, extra=()):
    """Charge per spike (input over rate) as the transistor runs would give it."""
    runs = [(code, REFERENCE_CURRENT) for code in FIT_CODES] + [(CHECK_CODE, HIGH_CURRENT), *extra]
    return {(code, current): current / parameters.rate(current, code) for code, current in runs}


def test_fit_recovers_every_parameter():
    fitted = model.fit(measured(PIXEL), PIXEL.i_leak)
    assert fitted.q0 == pytest.approx(PIXEL.q0, rel=1e-9)
    assert fitted.dq == pytest.approx(PIXEL.dq, rel=1e-9)
    assert fitted.t_dead == pytest.approx(PIXEL.t_dead, rel=1e-9)
    assert fitted.i_leak == PIXEL.i_leak


def test_charge_adds_the_groups_of_the_code():
    assert PIXEL.charge(0) == pytest.approx(40.6e-15)
    assert PIXEL.charge(8) == pytest.approx(59.8e-15)
    assert PIXEL.charge(5) == pytest.approx(40.6e-15 + 2.4e-15 + 9.6e-15)
    assert PIXEL.charge(15) == pytest.approx(76.6e-15)


def test_rate_follows_the_dead_time_and_the_leakage():
    current = 1e-6
    effective = current - 80e-12
    assert PIXEL.rate(current, 8) == pytest.approx(effective / (59.8e-15 + effective * 5e-9))
    assert PIXEL.rate(50e-12, 8) == 0.0


def test_dead_time_comes_from_the_two_currents_not_the_order_of_codes():
    slow = model.Parameters(40.6e-15, (2.4e-15, 4.8e-15, 9.6e-15, 19.2e-15), 10e-9, 0.0)
    fitted = model.fit(measured(slow), 0.0)
    assert fitted.t_dead == pytest.approx(10e-9, rel=1e-9)
    assert fitted.charge(8) == pytest.approx(59.8e-15, rel=1e-9)


def test_ignoring_the_leakage_biases_the_charge():
    fitted = model.fit(measured(PIXEL), 0.0)
    assert fitted.charge(8) > PIXEL.charge(8)


def test_binary_weights_and_a_missing_unit():
    assert PIXEL.weight_error() == pytest.approx(0.0, abs=1e-12)
    assert PIXEL.lsb() == pytest.approx(2.4e-15)
    short = model.Parameters(40.6e-15, (2.4e-15, 2.4e-15, 9.6e-15, 19.2e-15), 5e-9, 0.0)
    # one unit short in the two-unit group: lsb 33.6 fC / 15 = 2.24 fC
    assert short.lsb() == pytest.approx(2.24e-15)
    assert short.weight_error() == pytest.approx(1 - 2.4 / 4.48, rel=1e-9)


def test_fit_refuses_a_missing_run_or_a_leakage_above_the_input():
    runs = measured(PIXEL)
    del runs[10, REFERENCE_CURRENT]
    with pytest.raises(ValueError):
        model.fit(runs, 0.0)
    with pytest.raises(ValueError):
        model.fit(measured(PIXEL), 300e-9)


def test_parameters_refuse_a_negative_dead_time_or_charge():
    with pytest.raises(ValueError):
        model.Parameters(40e-15, (2e-15, 4e-15, 8e-15, 16e-15), -1e-9, 0.0)
    with pytest.raises(ValueError):
        model.Parameters(1e-15, (-2e-15, 4e-15, 8e-15, 16e-15), 5e-9, 0.0)
    with pytest.raises(ValueError):
        model.Parameters(40e-15, (2e-15, 4e-15, 8e-15), 5e-9, 0.0)


def test_card_names_every_parameter():
    card = PIXEL.card("pixel_model", 1.2)
    for name in ("q0=", "dq0=", "dq1=", "dq2=", "dq3=", "t_dead=", "i_leak=", "vdd=1.2"):
        assert name in card
    assert "keenspike_pixel" in card


def test_concave_charge_is_held_at_the_middle_codes():
    def charge(code):
        return (44e-15 + 2.8e-15 * code - 0.06e-15 * code ** 2) + 200e-9 * 4e-9

    runs = {(code, REFERENCE_CURRENT): charge(code) for code in FIT_CODES}
    runs[CHECK_CODE, HIGH_CURRENT] = charge(CHECK_CODE) - 200e-9 * 4e-9 + 1e-6 * 4e-9
    fitted = model.fit(runs, 0.0)
    assert fitted.t_dead == pytest.approx(4e-9, rel=1e-6)
    for code in (7, 8):
        assert fitted.charge(code) + 200e-9 * 4e-9 == pytest.approx(charge(code), rel=1e-9)
    # the bits' steps are those above code 8, so code 12 is exact and code 4 is off by 0.96 fC
    assert fitted.charge(12) + 200e-9 * 4e-9 == pytest.approx(charge(12), rel=1e-9)
    assert fitted.charge(4) + 200e-9 * 4e-9 - charge(4) == pytest.approx(0.96e-15, rel=1e-6)
