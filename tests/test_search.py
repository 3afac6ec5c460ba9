import numpy as np
import pytest

from keenspike.search import counts_from_charges, nearest_code, nearest_measured_code, sar_search, two_point_fit

TARGET = 1024
STEP_FC = 2.4


def linear_charges(code, fraction):
    """Charges with 60 fC lying fraction of a step above code."""
    return 60.0 + STEP_FC * (np.arange(16) - code - fraction)


def counter(charges):
    counts = counts_from_charges(charges, TARGET)
    return lambda code: int(counts[code])


# WORKED EXAMPLE

def test_worked_example():
    charges = 55.3 + STEP_FC * (np.arange(16) - 9)
    assert charges[9:12] == pytest.approx([55.3, 57.7, 60.1])

    code, windows = sar_search(counter(charges), TARGET)
    assert windows == [(8, 1161), (12, 983), (10, 1064), (11, 1022), (10, 1064)]
    assert code == 11
    assert nearest_code(charges, TARGET) == 11


def test_only_last_two_counts_compared():
    answers = iter([1161, 983, 1064, 1022, 1025])
    code, windows = sar_search(lambda code: next(answers), TARGET)
    assert windows[-1] == (10, 1025)
    assert code == 10


# BETWEEN TWO CODES

@pytest.mark.parametrize("low", [6, 9])
@pytest.mark.parametrize("fraction, expected_step, counts", [
    (0.1, 0, (1028, 988)),
    (0.5, 0, (1044, 1003)),  # floored counts favour the lower code; a pixel whose phase runs on can count one more
    (0.9, 1, (1062, 1019)),
])
def test_between_codes(low, fraction, expected_step, counts):
    charges = linear_charges(low, fraction)
    code, windows = sar_search(counter(charges), TARGET)

    assert len(windows) == 5
    measured = dict(windows[3:])
    assert measured == {low: counts[0], low + 1: counts[1]}
    assert windows[3][0] == (low + 1 if low % 2 == 0 else low)
    assert code == low + expected_step


# ENDS OF THE RANGE

def test_all_codes_below_reference_keeps_top():
    code, windows = sar_search(counter(np.linspace(40.0, 55.0, 16)), TARGET)
    assert code == 15
    assert [c for c, count in windows] == [8, 12, 14, 15]


def test_all_codes_above_reference_gives_zero():
    code, windows = sar_search(counter(np.linspace(62.0, 80.0, 16)), TARGET)
    assert code == 0
    assert [c for c, count in windows] == [8, 4, 2, 1, 0]
    assert windows[4][1] > windows[3][1]


# TIES

@pytest.mark.parametrize("low", [4, 5])
def test_tie_keeps_lower_code(low):
    counts = {code: 100 + 3 + 6 * (low - code) if code <= low else 100 - 3 - 6 * (code - low - 1)
              for code in range(16)}
    code, windows = sar_search(counts.__getitem__, 100)
    assert dict(windows[3:]) == {low: 103, low + 1: 97}
    assert code == low


def test_count_equal_to_target_clears_bit():
    code, windows = sar_search(lambda code: 130 - 6 * code, 100)
    assert windows == [(8, 82), (4, 106), (6, 94), (5, 100), (4, 106)]
    assert code == 5


# HELPERS

def test_counts_from_charges():
    charges = np.full(16, 60.0)
    charges[3] = 30.0
    charges[4] = 120.0
    counts = counts_from_charges(charges, 1024)
    assert counts[0] == 1024
    assert counts[3] == 2048
    assert counts[4] == 512
    assert counts_from_charges(charges, 1024, reference_fc=30.0)[0] == 512


def test_two_point_fit():
    charges = two_point_fit(9, 55.3, 11, 60.1)
    assert charges == pytest.approx(55.3 + STEP_FC * (np.arange(16) - 9))
    assert two_point_fit(11, 60.1, 9, 55.3) == pytest.approx(charges)


# BAD INPUT

@pytest.mark.parametrize("charges", [np.full(15, 60.0), np.r_[np.full(15, 60.0), 0.0],
                                     np.r_[np.full(15, 60.0), np.nan]])
def test_bad_charges(charges):
    with pytest.raises(ValueError):
        counts_from_charges(charges, TARGET)


@pytest.mark.parametrize("target", [0, -5, 1024.0])
def test_bad_target(target):
    with pytest.raises(ValueError):
        sar_search(lambda code: 1000, target)


@pytest.mark.parametrize("count", [-1, 1000.5, None])
def test_bad_count(count):
    with pytest.raises(ValueError):
        sar_search(lambda code: count, TARGET)


@pytest.mark.parametrize("arguments", [(9, 55.3, 9, 60.1), (9, 55.3, 16, 60.1), (9, -1.0, 11, 60.1)])
def test_bad_fit(arguments):
    with pytest.raises(ValueError):
        two_point_fit(*arguments)


# NEAREST MEASURED CODE

def test_nearest_measured_code_walk_down():
    charges = {8: 64.92, 7: 62.40, 6: 60.29, 5: 58.10}
    assert nearest_measured_code(charges) == 6
    assert nearest_measured_code(dict(reversed(list(charges.items())))) == 6


def test_nearest_measured_code_upper_or_lower():
    assert nearest_measured_code({5: 58.9, 6: 61.2}) == 5
    assert nearest_measured_code({6: 61.2, 5: 58.9}) == 5
    assert nearest_measured_code({5: 58.5, 6: 60.9}) == 6
    assert nearest_measured_code({6: 60.9, 5: 58.5}) == 6
    assert nearest_measured_code({5: 59.0, 6: 61.0}) == 5


def test_nearest_measured_code_ends():
    assert nearest_measured_code({0: 61.5, 1: 63.9}) == 0
    assert nearest_measured_code({15: 58.0, 14: 56.1}) == 15


@pytest.mark.parametrize("charges", [
    {},
    [(6, 60.3)],
    {8: 64.9, 7: 62.4},
    {1: 61.5, 2: 63.9},
    {5: 58.1, 7: 62.4},
    {5: 58.1, 6: float("nan")},
    {5: 62.0, 6: 58.0},
    {5: 58.1, 6.0: 60.3},
    {16: 58.0, 15: 56.0},
])
def test_nearest_measured_code_bad_input(charges):
    with pytest.raises(ValueError):
        nearest_measured_code(charges)
