import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

CASE = ROOT / "tests" / "cases" / "fingers.spice"


def devices(text):
    found = {}
    for line in text:
        fields = line.split()
        if fields and fields[0].startswith("X") and "fet" in line:
            params = dict(item.split("=") for item in fields[6:])
            found[tuple(fields[1:5])] = {key: float(value) for key, value in params.items()}
    return found


def test_fingers_join_with_their_own_areas():
    text, fingers, count = merge_fingers.merge(CASE.read_text().splitlines(True))
    assert (fingers, count) == (5, 2)
    found = devices(text)

    switch = found[("B", "G", "RF", "VSS")]
    assert switch["w"] == pytest.approx(9) and switch["nf"] == 3 and switch["l"] == pytest.approx(0.15)
    assert switch["ad"] == pytest.approx(2.355) and switch["as"] == pytest.approx(1.485)
    assert switch["pd"] == pytest.approx(16.57) and switch["ps"] == pytest.approx(9.99)

    pull_down = found[("G", "VDD", "VSS", "VSS")]
    assert pull_down["w"] == pytest.approx(6) and pull_down["nf"] == 2
    assert pull_down["ad"] == pytest.approx(1.0) and pull_down["as"] == pytest.approx(1.8)
    assert pull_down["pd"] == pytest.approx(6.8) and pull_down["ps"] == pytest.approx(13.2)


def test_other_lines_are_kept():
    lines = CASE.read_text().splitlines()
    text, _, _ = merge_fingers.merge([line + "\n" for line in lines])
    for line in lines:
        if not line.startswith("X") or "cap_mim" in line:
            assert line in text


def test_unknown_parameter_fails():
    line = "X0 RF G B VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.3 as=0.5 ps=3.3 w=3 l=0.15 mult=2\n"
    with pytest.raises(ValueError, match="mult"):
        merge_fingers.merge([line])


def test_missing_size_fails():
    line = "X0 RF G B VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.3 as=0.5 w=3 l=0.15\n"
    with pytest.raises(ValueError, match="ps"):
        merge_fingers.merge([line])
