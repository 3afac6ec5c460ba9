import pytest

from keenspike.bench import BenchError
from keenspike.controller import parse

PASSED = "checks = 326\nfailures = 0\n"
FAILED = """FAIL target 64: search 9, tie between 5 and 6: trim 6, done 1, reference_enable 0, expected code 5
FAIL target 1024: no search ended in a tie between k and k + 1
checks = 326
failures = 2
"""


def test_passing_summary():
    assert parse(PASSED) == (326, 0, [])


def test_failure_lines_are_kept():
    checks, failures, failed = parse(FAILED)
    assert (checks, failures) == (326, 2)
    assert failed[0].startswith("FAIL target 64: search 9")


@pytest.mark.parametrize("text", [
    "",
    "checks = 326\n",
    "failures = 0\n",
    "checks = 326\nfailures = zero\n",
    "checks = 3.5e2\nfailures = 0\n",
    "checks = 326\nfailures = 0\nVCD info: dumpfile open\n",
    "checks = 326\n\nfailures = 0\n",
    "checks = 326\nfailures = 0\nfailures = 0\n",
    "checks = 0\nfailures = 0\n",
    "checks = 326\nfailures = 1\n",
    "FAIL the bench ran past 1000000000 ns\n",
    "FAIL \nchecks = 326\nfailures = 1\n",
    "checks = 1\nfailures = 2\nFAIL a\nFAIL b\n",
])
def test_bad_output_raises(text):
    with pytest.raises(BenchError):
        parse(text)
