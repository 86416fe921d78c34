import numpy as np
import pytest

LO = 431.92e6
RF = 433.92e6
SOURCE = 6.3246e-3
OFFSETS = np.arange(1, 13) * 1e6


def pin_voltage(time, impedance, frequency, amplitude=SOURCE, phase=0.3):
    """The RF pin behind 50 ohm for a source tone, with the mixer's charge spikes and the tone's mirror on it."""
    divided = amplitude * impedance / (impedance + 50)
    pin = np.abs(divided) * np.cos(2 * np.pi * frequency * time + phase + np.angle(divided))
    pin += 0.3 * np.abs(divided) * np.cos(2 * np.pi * (2 * LO - frequency) * time + 1.1)
    pin += sum(level * np.cos(2 * np.pi * n * LO * time + n) for n, level in ((1, 2e-5), (2, 1e-5), (4, 0.04), (8, 0.01)))
    return pin


def reflection_db(impedance):
    return -20 * np.log10(abs((impedance - 50) / (impedance + 50)))


@pytest.fixture
def tone_raw(tmp_path, grid, tone_signals, raw_writer):
    def build(impedance, **columns):
        time = grid()
        signals = tone_signals(time, gain=3.4)
        signals["v(src)"] = SOURCE * np.cos(2 * np.pi * RF * time + 0.3)
        signals["v(rf)"] = pin_voltage(time, impedance, RF)
        signals.update(columns)
        return raw_writer(tmp_path / "tone.raw", signals)
    return build


@pytest.mark.parametrize("impedance", [120 - 310j, 55 + 12j, 18 - 4j])
def test_tone_impedance(tone_raw, figures, impedance):
    result = figures("tone", "--raw", tone_raw(impedance), "--zin")
    assert result["zin_re_ohm"] == pytest.approx(impedance.real, rel=0.005, abs=0.05)
    assert result["zin_im_ohm"] == pytest.approx(impedance.imag, rel=0.005, abs=0.05)
    assert result["return_loss_db"] == pytest.approx(reflection_db(impedance), abs=0.02)


def test_inductive_and_capacitive_are_told_apart(tone_raw, figures):
    capacitive = figures("tone", "--raw", tone_raw(80 - 60j), "--zin")
    inductive = figures("tone", "--raw", tone_raw(80 + 60j), "--zin")
    assert capacitive["zin_im_ohm"] == pytest.approx(-60, abs=0.3)
    assert inductive["zin_im_ohm"] == pytest.approx(60, abs=0.3)
    assert capacitive["return_loss_db"] == pytest.approx(inductive["return_loss_db"], abs=0.01)


def test_doubled_impedance_is_caught(tone_raw, figures):
    result = figures("tone", "--raw", tone_raw(200 - 100j), "--zin")
    assert result["zin_re_ohm"] == pytest.approx(200, rel=0.005)
    assert result["zin_re_ohm"] != pytest.approx(100, rel=0.1)


def test_no_impedance_without_the_flag(tone_raw, figures):
    result = figures("tone", "--raw", tone_raw(120 - 310j))
    assert not any(name.startswith(("zin", "return")) for name in result)


def test_missing_pin_fails(tmp_path, grid, tone_signals, raw_writer, failure):
    path = raw_writer(tmp_path / "tone.raw", tone_signals(grid(), gain=3.4))
    code, result, err = failure("tone", "--raw", path, "--zin")
    assert code == 1 and not result and "v(rf)" in err


def test_response_impedance_at_every_tone(tmp_path, grid, raw_writer, figures):
    time = grid()
    impedances = 40 + 25 * np.arange(12) - 1j * (300 - 20 * np.arange(12))
    phases = np.pi * np.arange(12) * np.arange(1, 13) / 12
    source = sum(SOURCE * np.cos(2 * np.pi * (LO + f) * time + phase) for f, phase in zip(OFFSETS, phases))
    pin = sum(pin_voltage(time, z, LO + f, phase=phase) for z, f, phase in zip(impedances, OFFSETS, phases))
    output = sum(SOURCE * 5 * np.cos(2 * np.pi * f * time + phase) for f, phase in zip(OFFSETS, phases))
    signals = {"time": time, "v(src)": source, "v(rf)": pin, "v(ip)": 0.4 + output / 2, "v(in)": 0.4 - output / 2}
    result = figures("response", "--raw", raw_writer(tmp_path / "response.raw", signals), "--zin")
    for k, impedance in enumerate(impedances, start=1):
        assert result[f"zin{k}_re_ohm"] == pytest.approx(impedance.real, rel=0.01), k
        assert result[f"zin{k}_im_ohm"] == pytest.approx(impedance.imag, rel=0.01), k
        assert result[f"return_loss{k}_db"] == pytest.approx(reflection_db(impedance), abs=0.05), k


def test_zin_flag_refused_elsewhere(tmp_path, grid, raw_writer, failure):
    path = raw_writer(tmp_path / "twotone.raw", {"time": grid(), "v(src)": grid(), "v(ip)": grid(), "v(in)": grid()})
    code, result, err = failure("twotone", "--raw", path, "--zin")
    assert code == 1 and not result and "--zin" in err
