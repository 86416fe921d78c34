import numpy as np
import pytest

RIPPLE = 0.01
FREQUENCIES = np.arange(1, 6) * 1e6


@pytest.fixture
def psrr_raw(tmp_path, grid, raw_writer):
    def build(gains_i, gains_q):
        time = grid()
        phases = np.pi * np.arange(5) * np.arange(1, 6) / 5
        supply = 1.8 + sum(RIPPLE * np.cos(2 * np.pi * f * time + p) for f, p in zip(FREQUENCIES, phases))
        columns = {"time": time, "v(vdd)": supply}
        for name, gains in (("i", gains_i), ("q", gains_q)):
            output = sum(g * RIPPLE * np.cos(2 * np.pi * f * time + p + 0.4) for g, f, p in zip(gains, FREQUENCIES, phases))
            output += 0.002 * np.cos(2 * np.pi * 431.92e6 * time)
            columns[f"v({name}p)"], columns[f"v({name}n)"] = 0.36 + 0.3 * (supply - 1.8) + output / 2, 0.36 + 0.3 * (supply - 1.8) - output / 2
        return raw_writer(tmp_path / "psrr.raw", columns)
    return build


def test_worse_output_at_each_frequency(psrr_raw, figures):
    gains_i = [1e-3, 3e-3, 1e-2, 2e-3, 5e-4]
    gains_q = [2e-3, 1e-3, 4e-3, 3e-2, 5e-4]
    result = figures("psrr", "--raw", psrr_raw(gains_i, gains_q))
    for k, (gi, gq) in enumerate(zip(gains_i, gains_q), start=1):
        assert result[f"ripple{k}_mv"] == pytest.approx(10.0, rel=1e-3)
        assert result[f"psrr{k}_db"] == pytest.approx(-20 * np.log10(max(gi, gq)), abs=0.05), k
    assert result["psrr_min_db"] == pytest.approx(-20 * np.log10(3e-2), abs=0.05)


def test_common_mode_ripple_is_not_a_spur(psrr_raw, figures):
    result = figures("psrr", "--raw", psrr_raw([1e-4] * 5, [1e-4] * 5))
    assert result["psrr_min_db"] == pytest.approx(80, abs=0.1)


def test_no_ripple_fails(tmp_path, grid, raw_writer, failure):
    time = grid()
    flat = np.full_like(time, 1.8)
    path = raw_writer(tmp_path / "psrr.raw", {"time": time, "v(vdd)": flat, "v(ip)": flat, "v(in)": flat,
                                              "v(qp)": flat, "v(qn)": flat})
    code, result, err = failure("psrr", "--raw", path)
    assert code == 1 and not result and "no ripple" in err
