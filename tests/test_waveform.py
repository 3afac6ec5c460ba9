import numpy as np
import pytest

from keenspike.waveform import WaveformError, load

HEADER = " time              v(a)              v(xdut.node)      i(v1)             \n"
ROWS = [
    " 0.0000000000e+00  0.0000000000e+00  0.0000000000e+00  0.0000000000e+00  \n",
    " 1.0000000000e-13  1.0000000000e-04  9.9990001000e-09 -9.9990001000e-08  \n",
    " 2.0000000000e-13  2.0000000000e-04  1.9996000000e-08 -1.9996000000e-07  \n",
]


def write(tmp_path, text, name="bench.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_good_file(tmp_path):
    path = write(tmp_path, HEADER + "".join(ROWS))
    data = load(path, names=["time", "v(xdut.node)"])

    assert list(data) == ["time", "v(a)", "v(xdut.node)", "i(v1)"]
    assert data["time"] == pytest.approx([0.0, 1e-13, 2e-13], abs=0)
    assert data["v(xdut.node)"][1] == 9.9990001e-09
    assert data["i(v1)"][2] == -1.9996e-07
    assert all(isinstance(column, np.ndarray) and column.dtype == float for column in data.values())


def test_equal_times_and_blank_lines(tmp_path):
    path = write(tmp_path, HEADER + ROWS[0] + "\n" + ROWS[1] + ROWS[1] + ROWS[2])
    assert load(path)["time"].size == 4


def test_sweep_scale_may_decrease(tmp_path):
    path = write(tmp_path, " v(v-sweep) v(fire)\n 1.0 0.0\n 0.5 1.2\n")
    assert load(path)["v(v-sweep)"].tolist() == [1.0, 0.5]


@pytest.mark.parametrize("text, line, words", [
    ("", None, "empty"),
    ("  \n\n", None, "empty"),
    ("".join(ROWS), 1, "no header"),
    (HEADER, None, "0 data rows"),
    (HEADER + ROWS[0], None, "1 data rows"),
    (HEADER + ROWS[0] + ROWS[1].replace("1.0000000000e-04", "abc"), 3, "'abc'"),
    (HEADER + ROWS[0] + ROWS[1].replace("1.0000000000e-04", "nan"), 3, "'nan'"),
    (HEADER + ROWS[0] + ROWS[1].replace("1.0000000000e-04", "-inf"), 3, "'-inf'"),
    (HEADER + ROWS[0] + ROWS[1].replace("1.0000000000e-04", "1e999"), 3, "out of range"),
    (HEADER + ROWS[0] + ROWS[1].replace("-9.9990001000e-08", ""), 3, "3 columns"),
    (HEADER + ROWS[0] + ROWS[1] + ROWS[0], 4, "time decreases"),
    (HEADER.replace("v(a)", "time") + "".join(ROWS), 1, "repeated"),
])
def test_bad_file(tmp_path, text, line, words):
    path = write(tmp_path, text)
    with pytest.raises(WaveformError) as caught:
        load(path)

    message = str(caught.value)
    assert str(path) in message
    assert words in message
    if line is not None:
        assert f"{path}:{line}:" in message


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        load(tmp_path / "absent.txt")


def test_missing_name(tmp_path):
    path = write(tmp_path, HEADER + "".join(ROWS))
    with pytest.raises(WaveformError, match=r":1: no column 'v\(b\)'"):
        load(path, names=["time", "v(b)"])


def test_error_is_value_error():
    assert issubclass(WaveformError, ValueError)
