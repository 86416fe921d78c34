import numpy as np
import pytest

LO = 431.92e6
OFFSETS = np.arange(1, 13) * 1e6
AMPLITUDE = 6.32e-3


@pytest.fixture
def response_raw(tmp_path, grid, raw_writer):
    def build(flat, pole, offsets=OFFSETS):
        time = grid()
        count = len(offsets)
        phases = np.pi * np.arange(count) * (np.arange(count) + 1) / count
        gains = flat / np.sqrt(1 + (offsets / pole) ** 2)
        lags = np.arctan(offsets / pole)
        source = sum(AMPLITUDE * np.cos(2 * np.pi * (LO + f) * time + phase) for f, phase in zip(offsets, phases))
        output = sum(AMPLITUDE * gain * np.cos(2 * np.pi * f * time + phase - lag)
                     for f, phase, gain, lag in zip(offsets, phases, gains, lags))
        output += 0.05 * AMPLITUDE * np.cos(2 * np.pi * LO * time)
        signals = {"time": time, "v(src)": source, "v(ip)": 0.4 + output / 2, "v(in)": 0.4 - output / 2}
        return raw_writer(tmp_path / "response.raw", signals)
    return build


def test_pole_inside_the_tones(response_raw, figures):
    result = figures("response", "--raw", response_raw(5.6, 8e6))
    assert result["f3db_mhz"] == pytest.approx(8.0, rel=0.02)
    assert result["f3db_fit_mhz"] == pytest.approx(8.0, rel=0.01)
    assert result["gain1_db"] == pytest.approx(20 * np.log10(5.6 / np.sqrt(1 + (1 / 8) ** 2)), abs=0.02)
    assert result["gain8_db"] == pytest.approx(20 * np.log10(5.6) - 10 * np.log10(2), abs=0.02)
    assert [name for name in result if name.startswith("gain")] == [f"gain{k}_db" for k in range(1, 13)]


def test_pole_beyond_the_tones(response_raw, figures):
    result = figures("response", "--raw", response_raw(5.6, 20e6))
    assert result["gain12_db"] > 20 * np.log10(5.6) - 3
    assert result["f3db_mhz"] == pytest.approx(20.0, rel=0.05)
    assert result["f3db_mhz"] == result["f3db_fit_mhz"]


def test_chosen_tones(response_raw, figures):
    offsets = np.array([1e6, 3e6, 4e6, 6e6])
    result = figures("response", "--raw", response_raw(3.0, 3e6, offsets), "--tones", "1e6,3e6,4e6,6e6")
    assert set(result) == {"gain1_db", "gain3_db", "gain4_db", "gain6_db", "f3db_mhz", "f3db_fit_mhz"}
    assert result["f3db_mhz"] == pytest.approx(3.0, rel=0.05)
    assert result["f3db_fit_mhz"] == pytest.approx(3.0, rel=0.01)


def test_off_bin_tone_fails(response_raw, failure):
    offsets = np.array([1e6, 2.5e6, 4e6])
    code, result, err = failure("response", "--raw", response_raw(3.0, 3e6, offsets), "--tones", "1e6,2.5e6,4e6")
    assert code == 1 and not result and "not on a bin" in err


def test_missing_output_fails(tmp_path, grid, raw_writer, failure):
    time = grid()
    path = raw_writer(tmp_path / "response.raw", {"time": time, "v(src)": np.cos(time), "v(ip)": time})
    code, result, err = failure("response", "--raw", path)
    assert code == 1 and not result and "v(in)" in err
