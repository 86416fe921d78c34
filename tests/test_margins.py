import numpy as np
import pytest

from quadmix.cli import BUFFER_DEVICES
from synthetic import mixer_tone

GAIN = 3.4


def with_devices(signals, time, gate_dc=0.30, drain_dc=0.70, vth=-0.95, swing=0.0, worst=None, drop_mv=0.0):
    """Add gate, drain and threshold vectors of the four buffer input devices to a tone case.

    A device's margin is gate_dc + |vth| - drain_dc, less the output's IF swing and the added drain swing at
    their peaks; the device named worst has its threshold magnitude drop_mv lower.
    """
    for label, gate, drain, threshold in BUFFER_DEVICES:
        signals[gate] = gate_dc + 0.0 * time
        # the buffer output keeps its IF signal, moved to the drain's common mode
        signals[drain] = signals[drain] - 0.4 + drain_dc + swing * np.cos(2 * np.pi * 1e6 * time)
        signals[threshold] = vth + (drop_mv * 1e-3 if label == worst else 0.0) + 0.0 * time
    return signals


@pytest.fixture
def margin_raw(tmp_path, grid, tone_signals, raw_writer):
    def build(**options):
        time = grid()
        signals = with_devices(tone_signals(time, gain=GAIN), time, **options)
        return raw_writer(tmp_path / "tone.raw", signals)
    return build


def peak_mv(time, gain):
    """Largest excursion of the tone case's outputs from their 0.4 V common mode, 0.5 us to 1.5 us."""
    signals = mixer_tone(time, gain)
    inside = (time >= 0.5e-6) & (time <= 1.5e-6)
    return max(np.max(signals[name][inside] - 0.4) for name in ("v(ip)", "v(in)", "v(qp)", "v(qn)")) * 1e3


def test_margin_at_rest(margin_raw, figures, grid):
    result = figures("tone", "--raw", margin_raw(), "--margins")
    peak = peak_mv(grid(), GAIN)
    assert 5 < peak < 30
    for label, *_ in BUFFER_DEVICES:
        assert 550 - 30 < result[f"sat_margin_{label}_mv"] <= 550 - 5
    assert result["sat_margin_min_mv"] == pytest.approx(550 - peak, abs=0.01)


def test_margin_at_the_drain_peaks(margin_raw, figures):
    # a 200 mV drain swing takes about 200 mV more off the margin at its peak
    rest = figures("tone", "--raw", margin_raw(), "--margins")["sat_margin_min_mv"]
    swinging = figures("tone", "--raw", margin_raw(swing=0.2), "--margins")["sat_margin_min_mv"]
    assert rest - swinging == pytest.approx(200, abs=25)


def test_worst_device_sets_the_minimum(margin_raw, figures):
    rest = figures("tone", "--raw", margin_raw(), "--margins")
    result = figures("tone", "--raw", margin_raw(worst="q_inn", drop_mv=700), "--margins")
    assert result["sat_margin_q_inn_mv"] == pytest.approx(rest["sat_margin_q_inn_mv"] - 700, abs=0.01)
    assert result["sat_margin_min_mv"] == result["sat_margin_q_inn_mv"]
    assert result["sat_margin_i_inp_mv"] == pytest.approx(rest["sat_margin_i_inp_mv"], abs=0.01)


def test_missing_threshold_fails(tmp_path, grid, tone_signals, raw_writer, failure):
    time = grid()
    signals = with_devices(tone_signals(time, gain=GAIN), time)
    del signals[BUFFER_DEVICES[2][3]]
    code, result, err = failure("tone", "--raw", raw_writer(tmp_path / "tone.raw", signals), "--margins")
    assert code != 0 and not result
    assert "vth" in err


def test_margins_only_where_asked(margin_raw, figures):
    assert not any(name.startswith("sat_margin") for name in figures("tone", "--raw", margin_raw()))
