import numpy as np
import pytest

LO = 431.92e6
FIRST, SECOND = 2e6, 3e6
LEVELS = (0.020, 0.021)
OUTPUTS = (0.11, 0.10)


def available_dbm(amplitude):
    return 10 * np.log10(amplitude**2 / (8 * 50) / 1e-3)


@pytest.fixture
def twotone_raw(tmp_path, grid, raw_writer):
    def build(low_dbc, high_dbc):
        time = grid()
        source = sum(level * np.cos(2 * np.pi * (LO + f) * time + phase)
                     for level, f, phase in zip(LEVELS, (FIRST, SECOND), (0.4, 1.9)))
        fundamental_db = np.mean(20 * np.log10(OUTPUTS))
        products = [10 ** ((fundamental_db + dbc) / 20) for dbc in (low_dbc, high_dbc)]
        output = sum(level * np.cos(2 * np.pi * f * time + phase) for level, f, phase in
                     zip(OUTPUTS + tuple(products), (FIRST, SECOND, 2 * FIRST - SECOND, 2 * SECOND - FIRST),
                         (0.1, 0.7, 2.0, -1.2)))
        output += 0.01 * np.cos(2 * np.pi * LO * time)
        signals = {"time": time, "v(src)": source, "v(ip)": 0.4 + output / 2, "v(in)": 0.4 - output / 2}
        return raw_writer(tmp_path / "twotone.raw", signals)
    return build


@pytest.mark.parametrize("low_dbc, high_dbc", [(-30.0, -38.0), (-38.0, -30.0), (-34.0, -34.0)])
def test_worse_product_sets_iip3(twotone_raw, figures, low_dbc, high_dbc):
    result = figures("twotone", "--raw", twotone_raw(low_dbc, high_dbc))
    pin = available_dbm(np.mean(LEVELS))
    assert result["pin_dbm"] == pytest.approx(pin, abs=0.01)
    assert result["im3_low_dbc"] == pytest.approx(low_dbc, abs=0.05)
    assert result["im3_high_dbc"] == pytest.approx(high_dbc, abs=0.05)
    assert result["iip3_dbm"] == pytest.approx(pin - max(low_dbc, high_dbc) / 2, abs=0.05)


def test_pin_of_the_bench_level(twotone_raw, figures):
    assert available_dbm(0.02) == pytest.approx(-30.0, abs=0.001)


def test_products_below_dc_fail(twotone_raw, failure):
    code, result, err = failure("twotone", "--raw", twotone_raw(-30, -38), "--tones", "2e6,5e6")
    assert code == 1 and not result and "above DC" in err

