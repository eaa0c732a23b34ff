from pathlib import Path

import pytest

from rivulet import merge_fingers

CASES = Path(__file__).parent / "cases"


def instances(text):
    devices = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            parameters = dict(word.split("=") for word in words[6:])
            devices[words[0]] = (words[1:5], {key: merge_fingers.number(value) for key, value in parameters.items()})
    return devices


def test_parallel_fingers_merge_with_mean_junctions():
    text, before, after = merge_fingers.merge((CASES / "merge_fingers.spice").read_text())
    assert (before, after) == (5, 3)
    devices = instances(text)
    nodes, values = devices["X0"]
    assert nodes == ["a", "g", "b", "vss"]
    assert values["m"] == 3
    assert values["w"] == pytest.approx(1e-6)
    assert values["ad"] == pytest.approx(0.2e-12)
    assert values["as"] == pytest.approx(0.5e-12 / 3)
    assert values["pd"] == pytest.approx(3.2e-6 / 3)
    assert values["ps"] == pytest.approx(3.2e-6 / 3)


def test_devices_that_are_not_parallel_stay():
    devices = instances(merge_fingers.merge((CASES / "merge_fingers.spice").read_text())[0])
    assert set(devices) == {"X0", "X3", "X4"}
    assert devices["X3"][1]["ad"] == pytest.approx(0.2e-12)
    assert "m" not in devices["X3"][1]
    assert devices["X4"][1]["w"] == pytest.approx(2e-6)


def test_other_lines_are_kept_in_place():
    text = merge_fingers.merge((CASES / "merge_fingers.spice").read_text())[0]
    lines = text.splitlines()
    assert lines[0].startswith("* three fingers")
    assert lines[1] == ".subckt pair a b g vdd vss"
    assert lines[3] == "Ca a vss 1.5f"
    assert "Cab a b 0.25f" in lines
    assert lines[-1] == ".ends"


def test_garbled_device_line_fails(tmp_path, capsys):
    target = tmp_path / "merged.spice"
    assert merge_fingers.main([str(CASES / "merge_fingers_garbled.spice"), str(target)]) != 0
    assert "as=0.4x is not a number" in capsys.readouterr().err
    assert not target.exists()
