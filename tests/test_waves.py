from pathlib import Path

import numpy as np
import pytest

from measure.waves import MeasureError, read_wrdata

CASE = Path(__file__).parent / "cases" / "rc_wrdata.txt"


def write(path, text):
    path.write_text(text)
    return path


def test_reads_ngspice_file():
    data = read_wrdata(CASE)

    assert list(data) == ["time", "v(in)", "v(out)", "i(v1)"]
    assert all(values.size == 228 for values in data.values())
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(9.5e-9)
    assert data["v(in)"].max() == pytest.approx(1.2)
    assert data["i(v1)"].min() < 0


def test_columns_keep_their_order(tmp_path):
    path = write(tmp_path / "two.txt",
                 " time  a  b \n 0 1 5 \n 1e-9 2 6 \n 2e-9 3 7 \n")
    data = read_wrdata(path)

    assert np.array_equal(data["a"], [1, 2, 3])
    assert np.array_equal(data["b"], [5, 6, 7])
    assert np.array_equal(data["time"], [0, 1e-9, 2e-9])


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" 0 1 \n 1e-9 2 \n", "no header"),
    (" v(a) time \n 0 1 \n 1 2 \n", "not time"),
    (" time a a \n 0 1 2 \n 1 2 3 \n", "repeated"),
    (" time a \n 0 1 \n", "1 data rows"),
    (" time a \n", "0 data rows"),
    (" time a \n 0 1 \n 1e-9 2 3 \n", "3 columns"),
    (" time a \n 0 1 \n 1e-9 \n", "1 columns"),
    (" time a \n 0 1 \n 1e-9 x \n", "non-numeric"),
    (" time a \n 0 1 \n 1e-9 nan \n", "not finite"),
    (" time a \n 0 1 \n 2e-9 2 \n 1e-9 3 \n", "time does not increase"),
    (" time a \n 0 1 \n 0 2 \n", "time does not increase"),
])
def test_garbled_file(tmp_path, text, message):
    path = write(tmp_path / "bad.txt", text)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path)


def test_truncated_ngspice_file(tmp_path):
    lines = CASE.read_text().splitlines()
    lines[100] = lines[100].rsplit(maxsplit=1)[0]
    path = write(tmp_path / "cut.txt", "\n".join(lines) + "\n")

    with pytest.raises(MeasureError, match=r":101: 3 columns"):
        read_wrdata(path)
