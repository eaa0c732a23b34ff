from pathlib import Path

import numpy as np
import pytest

from rivulet.measure import MeasurementError
from rivulet.waveform import read_wrdata

INVERTER = Path(__file__).parent / "cases" / "waveform_inverter.txt"


def test_reads_ngspice_output():
    data = read_wrdata(INVERTER)
    assert list(data) == ["time", "v(in)", "v(out)", "i(vsupply)"]
    assert all(column.shape == (70,) for column in data.values())
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(1.2e-9, rel=1e-9)
    assert data["time"][1] == pytest.approx(1.2e-13, rel=1e-9)
    assert data["v(in)"][0] == pytest.approx(1.19999994, abs=1e-8)
    assert data["v(out)"][0] == pytest.approx(7.21517323e-08, rel=1e-8)
    assert data["i(vsupply)"][0] == pytest.approx(-1.67443369e-10, rel=1e-8)


def test_lower_cases_names(tmp_path):
    path = tmp_path / "upper.txt"
    path.write_text(" TIME V(XDUT.TAP16) \n 0.0 1.5e-1 \n 1e-12 -2.5e-1 \n")
    data = read_wrdata(path)
    assert list(data) == ["time", "v(xdut.tap16)"]
    assert np.array_equal(data["v(xdut.tap16)"], [0.15, -0.25])


def garble(tmp_path, edit):
    lines = INVERTER.read_text().splitlines()
    path = tmp_path / "garbled.txt"
    path.write_text("".join(line + "\n" for line in edit(lines)))
    return path


def replace_value(lines, row, column, text):
    fields = lines[row].split()
    fields[column] = text
    return lines[:row] + [" ".join(fields)] + lines[row + 1:]


GARBLED = {
    "empty": lambda lines: [],
    "blank lines only": lambda lines: ["", "   "],
    "header only": lambda lines: lines[:1],
    "one row": lambda lines: lines[:2],
    "short row": lambda lines: lines[:10] + [" ".join(lines[10].split()[:3])] + lines[11:],
    "long row": lambda lines: lines[:10] + [lines[10] + " 1.0"] + lines[11:],
    "truncated last row": lambda lines: lines[:-1] + [lines[-1][:30]],
    "non-number": lambda lines: replace_value(lines, 5, 2, "1.2x"),
    "not a number": lambda lines: replace_value(lines, 5, 1, "nan"),
    "equal times": lambda lines: replace_value(lines, 6, 0, lines[5].split()[0]),
    "decreasing time": lambda lines: lines[:5] + [lines[6], lines[5]] + lines[7:],
    "no header": lambda lines: lines[1:],
    "scale not first": lambda lines: ["v(in) time v(out) i(vsupply)"] + lines[1:],
    "repeated name": lambda lines: ["time v(in) v(in) i(vsupply)"] + lines[1:],
    "second header": lambda lines: lines + lines[:1],
}


@pytest.mark.parametrize("edit", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_file_fails(tmp_path, edit):
    with pytest.raises(MeasurementError):
        read_wrdata(garble(tmp_path, edit))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.txt")


def test_binary_file_fails(tmp_path):
    path = tmp_path / "binary.raw"
    path.write_bytes(b"Binary:\n\xff\xfe\x00\x81")
    with pytest.raises(MeasurementError):
        read_wrdata(path)
