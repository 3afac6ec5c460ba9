import numbers

import numpy as np

CODES = 16
TOP_CODE = CODES - 1
REFERENCE_FC = 60.0  # charge per spike that gives a count of exactly target


def _integer(value):
    return not isinstance(value, bool) and isinstance(value, numbers.Integral)


def _target(target):
    if not _integer(target) or target <= 0:
        raise ValueError(f"target must be a positive integer, got {target!r}")
    return int(target)


def _count(count_at, code):
    count = count_at(code)
    if not _integer(count) or count < 0:
        raise ValueError(f"count at code {code} must be a non-negative integer, got {count!r}")
    return int(count)


def sar_search(count_at, target):
    """Successive approximation of the trim code, then the nearest-code window.

    Bits 3 to 0: set the bit, count, keep it when count > target. That ends on
    k. The fifth window counts at whichever of k and k + 1 the fourth did not
    measure, and the code of the fourth and fifth windows whose count is nearer
    target is returned, k on a tie. At k = 15 there is no fifth window.
    Returns (code, [(code, count), ...]) in the order measured.
    """
    target = _target(target)

    # successive approximation
    code = 0
    windows = []
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        count = _count(count_at, trial)
        windows.append((trial, count))
        if count > target:
            code = trial

    # nearest code
    if code == TOP_CODE:
        return code, windows

    # Compare the fourth and fifth counts only: the controller keeps just the last count.
    fourth_code, fourth_count = windows[-1]
    other = code + 1 if fourth_code == code else code
    fifth_count = _count(count_at, other)
    windows.append((other, fifth_count))

    counts = {fourth_code: fourth_count, other: fifth_count}
    if abs(counts[code + 1] - target) < abs(counts[code] - target):
        return code + 1, windows
    return code, windows


def _charges(charges_fc):
    charges = np.asarray(charges_fc, dtype=float)
    if charges.shape != (CODES,):
        raise ValueError(f"need {CODES} charges, one per code, got shape {charges.shape}")
    if not np.all(np.isfinite(charges)) or np.any(charges <= 0):
        raise ValueError("charges must be finite and positive")
    return charges


def counts_from_charges(charges_fc, target, reference_fc=REFERENCE_FC):
    """Window counts per code, floor(target x reference_fc / charge)."""
    charges = _charges(charges_fc)
    target = _target(target)
    if not np.isfinite(reference_fc) or reference_fc <= 0:
        raise ValueError(f"reference_fc must be finite and positive, got {reference_fc!r}")
    return np.floor(target * reference_fc / charges).astype(int)


def two_point_fit(code_a, charge_a, code_b, charge_b):
    """The 16 charges of codes 0 to 15 on the line through two measured codes."""
    for code in (code_a, code_b):
        if not _integer(code) or not 0 <= code <= TOP_CODE:
            raise ValueError(f"code must be an integer 0 to {TOP_CODE}, got {code!r}")
    if code_a == code_b:
        raise ValueError("the two codes must differ")
    for charge in (charge_a, charge_b):
        if not np.isfinite(charge) or charge <= 0:
            raise ValueError(f"charge must be finite and positive, got {charge!r}")

    slope = (charge_b - charge_a) / (code_b - code_a)
    return charge_a + slope * (np.arange(CODES) - code_a)


def nearest_code(charges_fc, target):
    """Code that sar_search finds on the counts of the given charges."""
    counts = counts_from_charges(charges_fc, target)
    return sar_search(lambda code: int(counts[code]), target)[0]


def nearest_measured_code(charges_fc, target_fc=REFERENCE_FC):
    """Code whose measured charge lies nearest target_fc, the lower code on a tie.

    charges_fc maps each measured code to its charge, which must rise with the
    code. The measured codes must hold the answer's neighbourhood: two
    neighbouring codes on either side of target_fc, or code 0 or the top code
    when target_fc lies beyond it.
    """
    if not isinstance(charges_fc, dict) or not charges_fc:
        raise ValueError("charges_fc must map at least one code to its charge")
    codes = sorted(charges_fc)
    for code in codes:
        if not _integer(code) or not 0 <= code <= TOP_CODE:
            raise ValueError(f"code must be an integer 0 to {TOP_CODE}, got {code!r}")
    charges = np.array([charges_fc[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(charges)) or np.any(charges <= 0):
        raise ValueError("charges must be finite and positive")
    if not np.isfinite(target_fc) or target_fc <= 0:
        raise ValueError(f"target_fc must be finite and positive, got {target_fc!r}")
    if np.any(np.diff(charges) <= 0):
        raise ValueError("charges do not rise with the code")

    if target_fc <= charges[0] and codes[0] == 0:
        return 0
    if target_fc >= charges[-1] and codes[-1] == TOP_CODE:
        return TOP_CODE
    for low, high, below, above in zip(codes[:-1], codes[1:], charges[:-1], charges[1:]):
        if high == low + 1 and below <= target_fc <= above:
            return high if above - target_fc < target_fc - below else low
    raise ValueError(f"no two neighbouring measured codes lie on either side of {target_fc} fC")
