import shutil
import subprocess

import numpy as np
import pytest

from quadmix.raw import RawError, read


def small_columns(points=5, current="i(vsup)"):
    time = np.linspace(0, 4e-9, points)
    return {"time": time, "V(IP)": 0.1 * np.arange(points), "v(in)": -time * 1e6, current: np.full(points, -2e-3)}


def test_binary_and_ascii_agree(tmp_path, raw_writer):
    columns = small_columns()
    binary = read(raw_writer(tmp_path / "a.raw", columns))
    ascii = read(raw_writer(tmp_path / "b.raw", columns, binary=False))
    assert binary.names == ascii.names == list(columns)
    assert binary.plotname == "Transient Analysis"
    for name, values in columns.items():
        assert np.array_equal(binary[name], values)
        assert np.allclose(ascii[name], values, rtol=1e-14, atol=0)


@pytest.mark.parametrize("stored", ["i(vsup)", "vsup#branch"])
def test_lookup(tmp_path, raw_writer, stored):
    raw = read(raw_writer(tmp_path / "a.raw", small_columns(current=stored)))
    for name in ("v(ip)", "ip", "V(ip)", "IP"):
        assert raw[name][3] == pytest.approx(0.3)
    for name in ("i(vsup)", "I(VSUP)", "vsup#branch"):
        assert raw[name][0] == -2e-3
    assert "v(in)" in raw and "v(qp)" not in raw
    with pytest.raises(RawError, match="qp"):
        raw["v(qp)"]


def corrupt(blob, old, new):
    assert old in blob
    return blob.replace(old, new, 1)


BAD_FILES = {
    "cut_binary": lambda blob: blob[:-12],
    "stray_bytes": lambda blob: blob + b"\x00" * 8,
    "no_plotname": lambda blob: corrupt(blob, b"Plotname: Transient Analysis\n", b""),
    "no_flags": lambda blob: corrupt(blob, b"Flags: real\n", b""),
    "no_variable_count": lambda blob: corrupt(blob, b"No. Variables: 4\n", b""),
    "no_point_count": lambda blob: corrupt(blob, b"No. Points: 5\n", b""),
    "no_variable_table": lambda blob: corrupt(blob, b"Variables:\n", b""),
    "no_data_line": lambda blob: corrupt(blob, b"Binary:\n", b""),
    "word_count": lambda blob: corrupt(blob, b"No. Points: 5", b"No. Points: five"),
    "fractional_count": lambda blob: corrupt(blob, b"No. Points: 5", b"No. Points: 4.5"),
    "zero_points": lambda blob: corrupt(blob, b"No. Points: 5", b"No. Points: 0"),
    "short_table": lambda blob: corrupt(blob, b"No. Variables: 4", b"No. Variables: 6"),
    "complex": lambda blob: corrupt(blob, b"Flags: real", b"Flags: complex"),
    "garbage": lambda blob: b"\x89PNG\r\n" + blob[40:],
    "empty": lambda blob: b"",
}


@pytest.mark.parametrize("case", BAD_FILES)
def test_bad_binary_file(tmp_path, raw_writer, case):
    path = raw_writer(tmp_path / "a.raw", small_columns())
    path.write_bytes(BAD_FILES[case](path.read_bytes()))
    with pytest.raises(RawError):
        read(path)


def test_cut_ascii_file(tmp_path, raw_writer):
    path = raw_writer(tmp_path / "a.raw", small_columns(), binary=False)
    text = path.read_text()
    path.write_text(text[: text.rindex(" 4\t")])
    with pytest.raises(RawError, match="cut short"):
        read(path)


def test_non_numeric_ascii_value(tmp_path, raw_writer):
    path = raw_writer(tmp_path / "a.raw", small_columns(), binary=False)
    path.write_text(path.read_text().replace("-2.000000000000000e-03", "-2.0e-03x", 1))
    with pytest.raises(RawError, match="non-numeric"):
        read(path)


def test_dropped_ascii_value(tmp_path, raw_writer):
    path = raw_writer(tmp_path / "a.raw", small_columns(), binary=False)
    path.write_text(path.read_text().replace("\t-2.000000000000000e-03\n", "", 1) + " 5\t1e-9\n")
    with pytest.raises(RawError):
        read(path)


@pytest.mark.parametrize("value", [np.nan, np.inf])
def test_non_finite_value(tmp_path, raw_writer, value):
    columns = small_columns()
    columns["v(in)"][2] = value
    with pytest.raises(RawError, match="non-finite"):
        read(raw_writer(tmp_path / "a.raw", columns))


def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="cannot read"):
        read(tmp_path / "absent.raw")


def test_ngspice_raw_file(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH, so the reader cannot be checked on its output"
    (tmp_path / "rc.sp").write_text(
        "rc step\n"
        "v1 in 0 pwl(0 0 1n 1)\n"
        "r1 in out 1k\n"
        "c1 out 0 1n\n"
        ".control\n"
        "set num_threads=1\n"
        "tran 10n 3u\n"
        "write rc.raw v(in) v(out) i(v1)\n"
        "set filetype=ascii\n"
        "write rc_ascii.raw v(in) v(out) i(v1)\n"
        ".endc\n"
        ".end\n")
    run = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    raw = read(tmp_path / "rc.raw")
    time, source, output = raw.time, raw["in"], raw["v(out)"]
    assert time[-1] == pytest.approx(3e-6)
    assert source[-1] == pytest.approx(1.0, abs=1e-12)
    assert np.interp(1e-6, time, output) == pytest.approx(1 - np.exp(-(1e-6 - 0.5e-9) / 1e-6), abs=2e-3)

    # the source delivers the resistor current, so ngspice reports it negative
    assert np.allclose(raw["i(v1)"], -(source - output) / 1e3, rtol=0, atol=1e-9)
    assert raw["i(v1)"][-1] < 0

    ascii = read(tmp_path / "rc_ascii.raw")
    assert np.allclose(ascii.data, raw.data, rtol=1e-12, atol=1e-18)
