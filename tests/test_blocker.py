import numpy as np
import pytest

LO = 431.92e6
WANTED = 6.3246e-3


def available_dbm(amplitude):
    return 10 * np.log10(amplitude**2 / (8 * 50) / 1e-3)


@pytest.fixture
def blocker_raw(tmp_path, grid, raw_writer):
    def build(gain, blocker_level, offset=20e6, blocker_gain=0.8):
        time = grid()
        source = WANTED * np.cos(2 * np.pi * (LO + 2e6) * time + 0.2)
        source += blocker_level * np.cos(2 * np.pi * (LO + offset) * time + 1.3)
        output = gain * WANTED * np.cos(2 * np.pi * 2e6 * time - 0.4)
        output += blocker_gain * blocker_level * np.cos(2 * np.pi * offset * time + 0.9)
        output += 0.02 * np.cos(2 * np.pi * LO * time)
        signals = {"time": time, "v(src)": source, "v(ip)": 0.4 + output / 2, "v(in)": 0.4 - output / 2}
        return raw_writer(tmp_path / "blocker.raw", signals)
    return build


@pytest.mark.parametrize("offset", [20e6, 80e6])
def test_wanted_gain_beside_a_strong_blocker(blocker_raw, figures, offset):
    result = figures("blocker", "--raw", blocker_raw(5.6, 0.4, offset), "--blocker", offset)
    assert result["gain_db"] == pytest.approx(20 * np.log10(5.6), abs=0.02)
    assert result["blocker_dbm"] == pytest.approx(available_dbm(0.4), abs=0.02)
    assert result["blocker_gain_db"] == pytest.approx(20 * np.log10(0.8), abs=0.02)


def test_halved_gain_reads_6_db_less(blocker_raw, figures):
    full = figures("blocker", "--raw", blocker_raw(5.6, 0.1), "--blocker", 20e6)
    half = figures("blocker", "--raw", blocker_raw(2.8, 0.1), "--blocker", 20e6)
    assert full["gain_db"] - half["gain_db"] == pytest.approx(6.02, abs=0.02)


def test_blocker_offset_is_needed(blocker_raw, failure):
    code, result, err = failure("blocker", "--raw", blocker_raw(5.6, 0.1))
    assert code == 1 and not result and "--blocker" in err


def test_off_bin_blocker_fails(blocker_raw, failure):
    code, result, err = failure("blocker", "--raw", blocker_raw(5.6, 0.1, 20.5e6), "--blocker", 20.5e6)
    assert code == 1 and not result and "not on a bin" in err
