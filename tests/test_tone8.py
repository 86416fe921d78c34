import numpy as np
import pytest

from synthetic import eight_path_tone, time_grid, write_raw

GAIN = 0.22
POLE = 5.5e6
IDEAL = (1, np.sqrt(2), 1)

# each combiner's inputs, (weight index, path of the positive side)
COMBINERS = {"i": [(0, 7), (1, 0), (2, 1)], "q": [(0, 5), (1, 6), (2, 7)]}


def conversion(harmonic, weights, channel):
    """Amplitude of a channel for a unit tone at n LO + f held on the capacitors."""
    total = sum(weights[w] * (np.exp(1j * harmonic * k * np.pi / 4) - np.exp(1j * harmonic * (k + 4) * np.pi / 4))
                for w, k in COMBINERS[channel])
    return abs(total) * np.sinc(harmonic / 8)


def expected_hr_db(harmonic, weights, channel):
    return 20 * np.log10(conversion(1, weights, channel) / conversion(harmonic, weights, channel))


@pytest.fixture
def tone8_raw(tmp_path):
    def build(**options):
        return write_raw(tmp_path / "tone8.raw", eight_path_tone(time_grid(), GAIN, pole=POLE, **options))
    return build


def test_wanted_tone_and_plan_rejection(tone8_raw, figures):
    result = figures("tone8", "--raw", tone8_raw())
    assert result["if_mhz"] == pytest.approx(2.0, abs=0.01)
    wanted = GAIN * conversion(1, (5, 7, 5), "i") / np.hypot(1, 2e6 / POLE)
    assert result["gain_db"] == pytest.approx(20 * np.log10(wanted), abs=0.02)
    assert result["gain_db"] - result["gain4_db"] == pytest.approx(
        20 * np.log10(np.hypot(1, 4e6 / POLE) / np.hypot(1, 2e6 / POLE)), abs=0.02)
    assert result["irr_db"] > 60
    for channel in ("i", "q"):
        assert result[f"hr3_{channel}_db"] == pytest.approx(expected_hr_db(3, (5, 7, 5), channel), abs=0.1)
        assert result[f"hr5_{channel}_db"] == pytest.approx(expected_hr_db(5, (5, 7, 5), channel), abs=0.1)
    assert result["hr3_db"] == pytest.approx(47.8, abs=0.1)
    assert result["hr5_db"] == pytest.approx(52.3, abs=0.1)
    assert result["power_mw"] == pytest.approx(1.8 * 3.5, rel=1e-6)
    # the other three tones must not read as drift of the wanted one
    assert result["drift_pct"] < 0.01


def test_mirrored_quadrature_reads_as_image(tone8_raw, figures):
    result = figures("tone8", "--raw", tone8_raw(mirror_q=True))
    assert result["if_mhz"] == pytest.approx(-2.0, abs=0.01)
    assert result["irr_db"] < -60
    assert result["hr3_db"] == pytest.approx(47.8, abs=0.1)


def test_swapped_weights_leave_the_third_harmonic(tone8_raw, figures):
    result = figures("tone8", "--raw", tone8_raw(weights=(7, 5, 5)))
    assert result["hr3_i_db"] == pytest.approx(expected_hr_db(3, (7, 5, 5), "i"), abs=0.1)
    assert result["hr3_db"] < 20
    assert result["drift_pct"] < 0.01


@pytest.mark.parametrize("sign", [1, -1])
def test_residue_of_known_size(tone8_raw, figures, sign):
    # ideal weights cancel both harmonic tones, so only the residue is read
    third, fifth = 10 ** (-50 / 20), 10 ** (-35 / 20)
    wanted = GAIN * conversion(1, IDEAL, "i") * 6.32e-3
    residues = [(sign * 3e6, third * wanted), (-sign * 1e6, fifth * wanted)]
    result = figures("tone8", "--raw", tone8_raw(weights=IDEAL, residues=residues))
    # HR compares with the fundamental at the residue's own IF, through the pole
    pole_3 = 20 * np.log10(np.hypot(1, 3e6 / POLE))
    pole_1 = 20 * np.log10(np.hypot(1, 1e6 / POLE))
    for channel in ("i", "q"):
        assert result[f"hr3_{channel}_db"] == pytest.approx(50 - pole_3, abs=0.05)
        assert result[f"hr5_{channel}_db"] == pytest.approx(35 - pole_1, abs=0.05)
    assert result["irr_db"] > 60


def test_worse_channel_is_read(tmp_path, figures):
    signals = eight_path_tone(time_grid(), GAIN, pole=POLE, weights=IDEAL, residues=[(3e6, 1e-5)])
    extra = 1e-4 * np.cos(2 * np.pi * 3e6 * signals["time"])
    signals["v(qp)"] = signals["v(qp)"] + extra / 2
    signals["v(qn)"] = signals["v(qn)"] - extra / 2
    result = figures("tone8", "--raw", write_raw(tmp_path / "tone8.raw", signals))
    assert result["hr3_q_db"] < result["hr3_i_db"] - 10
    assert result["hr3_db"] == result["hr3_q_db"]


def test_eight_gates_needed(tone8_raw, failure):
    code, result, err = failure("tone8", "--raw", tone8_raw(), "--gates", "v(ip),v(in),v(qp),v(qn)")
    assert code == 1 and not result and "eight" in err


def test_off_bin_window_fails(tone8_raw, failure):
    code, result, err = failure("tone8", "--raw", tone8_raw(), "--window", "0.5e-6", "1.45e-6")
    assert code == 1 and not result and "bin" in err


def test_missing_file_fails(tmp_path, module):
    run = module(["tone8", "--raw", tmp_path / "absent.raw"])
    assert run.returncode != 0 and "=" not in run.stdout and run.stderr.strip()


def test_cut_file_fails(tone8_raw, module):
    path = tone8_raw()
    path.write_bytes(path.read_bytes()[:-1000])
    run = module(["tone8", "--raw", path])
    assert run.returncode != 0 and "=" not in run.stdout and run.stderr.strip()
