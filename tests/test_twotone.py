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
    def build(low_dbc, high_dbc, spurs=(), ripple=0.01):
        time = grid()
        source = sum(level * np.cos(2 * np.pi * (LO + f) * time + phase)
                     for level, f, phase in zip(LEVELS, (FIRST, SECOND), (0.4, 1.9)))
        fundamental_db = np.mean(20 * np.log10(OUTPUTS))
        products = [10 ** ((fundamental_db + dbc) / 20) for dbc in (low_dbc, high_dbc)]
        output = sum(level * np.cos(2 * np.pi * f * time + phase) for level, f, phase in
                     zip(OUTPUTS + tuple(products), (FIRST, SECOND, 2 * FIRST - SECOND, 2 * SECOND - FIRST),
                         (0.1, 0.7, 2.0, -1.2)))
        output += ripple * np.cos(2 * np.pi * LO * time)
        for frequency, dbc in spurs:
            output += 10 ** ((fundamental_db + dbc) / 20) * np.cos(2 * np.pi * frequency * time + 0.5)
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



def test_empty_bin_of_the_bench_tones():
    from quadmix.measure import empty_bins
    assert empty_bins(1e-6, FIRST, SECOND) == pytest.approx([5e6])
    assert empty_bins(2e-6, FIRST, SECOND) == pytest.approx([0.5e6, 1.5e6, 3.5e6, 4.5e6, 5e6])


@pytest.mark.parametrize("low_dbc, high_dbc", [(-40.0, -46.0), (-46.0, -40.0)])
def test_floor_against_the_smaller_product(twotone_raw, figures, low_dbc, high_dbc):
    # the LO ripple, interpolated on the uneven grid, would itself read near -85 dBc
    result = figures("twotone", "--raw", twotone_raw(low_dbc, high_dbc, spurs=[(5e6, -75.0)], ripple=0.0))
    assert result["floor_dbc"] == pytest.approx(-75.0, abs=0.05)
    assert result["floor_margin_db"] == pytest.approx(29.0, abs=0.05)


def test_products_do_not_count_as_floor(twotone_raw, figures):
    # HD3 of the first tone and the upper third-order sum are real products, not floor
    result = figures("twotone", "--raw", twotone_raw(-40.0, -40.0, spurs=[(6e6, -45.0), (8e6, -45.0), (5e6, -90.0)],
                                                 ripple=0.0))
    assert result["floor_dbc"] == pytest.approx(-90.0, abs=0.1)
    assert result["floor_margin_db"] == pytest.approx(50.0, abs=0.1)
