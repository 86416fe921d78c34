import numpy as np
import pytest

LO = 431.92e6
FIRST, SECOND = 2e6, 2.5e6
LEVEL = 0.02
WINDOW = ("--window", 0.5e-6, 2.5e-6)


def available_dbm(amplitude):
    return 10 * np.log10(amplitude**2 / (8 * 50) / 1e-3)


@pytest.fixture
def iip2_raw(tmp_path, grid, raw_writer):
    def build(im2_i_dbc, im2_q_dbc, offsets=(1.5e-3, -0.7e-3)):
        time = grid(end=2.6e-6)
        source = sum(LEVEL * np.cos(2 * np.pi * (LO + f) * time + phase) for f, phase in ((FIRST, 0.3), (SECOND, 1.1)))
        columns = {"time": time, "v(src)": source}
        for name, dbc, offset, shift in (("i", im2_i_dbc, offsets[0], 0.0), ("q", im2_q_dbc, offsets[1], -np.pi / 2)):
            output = sum(0.11 * np.cos(2 * np.pi * f * time + phase + shift) for f, phase in ((FIRST, 0.3), (SECOND, 1.1)))
            output += 0.11 * 10 ** (dbc / 20) * np.cos(2 * np.pi * (SECOND - FIRST) * time + 0.8)
            output += offset + 0.01 * np.cos(2 * np.pi * LO * time)
            columns[f"v({name}p)"], columns[f"v({name}n)"] = 0.4 + output / 2, 0.4 - output / 2
        return raw_writer(tmp_path / "iip2.raw", columns)
    return build


@pytest.mark.parametrize("im2_i, im2_q", [(-70.0, -80.0), (-82.0, -66.0)])
def test_worse_output_sets_iip2(iip2_raw, figures, im2_i, im2_q):
    result = figures("iip2", "--raw", iip2_raw(im2_i, im2_q), *WINDOW)
    pin = available_dbm(LEVEL)
    assert result["pin_dbm"] == pytest.approx(pin, abs=0.01)
    assert result["im2_i_dbc"] == pytest.approx(im2_i, abs=0.1)
    assert result["im2_q_dbc"] == pytest.approx(im2_q, abs=0.1)
    assert result["iip2_dbm"] == pytest.approx(pin - max(im2_i, im2_q), abs=0.1)


def test_output_offsets(iip2_raw, figures):
    result = figures("iip2", "--raw", iip2_raw(-70, -70, offsets=(2.4e-3, -0.9e-3)), *WINDOW)
    assert result["offset_i_mv"] == pytest.approx(2.4, abs=0.01)
    assert result["offset_q_mv"] == pytest.approx(-0.9, abs=0.01)


def test_product_6_db_higher_lowers_iip2_by_6_db(iip2_raw, figures):
    low = figures("iip2", "--raw", iip2_raw(-76, -90), *WINDOW)
    high = figures("iip2", "--raw", iip2_raw(-70, -90), *WINDOW)
    assert low["iip2_dbm"] - high["iip2_dbm"] == pytest.approx(6.0, abs=0.1)


def test_one_microsecond_window_misses_the_half_megahertz_bin(iip2_raw, failure):
    code, result, err = failure("iip2", "--raw", iip2_raw(-70, -70))
    assert code == 1 and not result and "not on a bin" in err
