"""The model against answers known in closed form, and against a direct time-domain solution."""

import math

import numpy as np
import pytest

from quadmix import model
from quadmix.model import Buffer, Mixer, ModelError, Path

FS = 431.92e6
T = 1 / FS
RS = 50.0
SINC_QUARTER = math.sin(math.pi / 4) / (math.pi / 4)      # sinc(pi/4) = 0.9003


def time_domain_htf(n, f, D, R, C, periods=30, steps=1000):
    """H_n(f) from the capacitor's differential equation, stepped exactly over each step of the input.

    The switch conducts for the first D of every period; the input is exp(j*2*pi*(f - n*fs)*t), and the
    coefficient at the output frequency f is taken over the last period, once the start has decayed.
    """
    w = 2 * np.pi * (f - n * FS)
    wo = 2 * np.pi * f
    a = 1 / (R * C)
    dt = T / steps
    low_pass = a / (a + 1j * w)
    v = 0j
    total = 0j
    for p in range(periods):
        for i in range(steps):
            t0 = (p * steps + i) * dt
            start = v
            if i < D * steps:
                x0 = np.exp(1j * w * t0)
                v = low_pass * x0 * np.exp(1j * w * dt) + (v - low_pass * x0) * np.exp(-a * dt)
            if p == periods - 1:
                total += 0.5 * (start * np.exp(-1j * wo * t0) + v * np.exp(-1j * wo * (t0 + dt))) * dt
    return total / T


@pytest.mark.parametrize("f", [0.3e6, 2e6, 40e6, 300e6])
def test_duty_one_is_the_rc_low_pass(f):
    R, C = 66.0, 70e-12
    assert model.kernel_htf(0, f, FS, 1.0, R, C) == pytest.approx(1 / (1 + 2j * np.pi * f * R * C), rel=1e-9)
    for n in (-3, -1, 1, 2):
        assert abs(model.kernel_htf(n, f, FS, 1.0, R, C)) < 1e-12


@pytest.mark.parametrize("n, f, D, C", [(-1, 2e6, 0.25, 3.5e-12), (1, 5e6, 0.25, 3.5e-12),
                                        (2, 2e6, 0.4, 3e-12), (-3, 3e6, 0.2, 2e-12)])
def test_exact_htf_matches_the_time_domain(n, f, D, C):
    # R*C near the window: neither region's approximation holds, so this checks the exact form
    expected = time_domain_htf(n, f, D, 67.0, C)
    assert model.kernel_htf(n, f, FS, D, 67.0, C) == pytest.approx(expected, rel=2e-4)


def test_quarter_duty_gives_sinc_in_the_mixing_region():
    # R*C a thousand windows long, output well inside the IF pole D/(2*pi*R*C) = 28 kHz
    R = 66.0
    C = 1000 * 0.25 * T / R
    H = model.kernel_htf(-1, 100.0, FS, 0.25, R, C)
    assert abs(H) == pytest.approx(SINC_QUARTER, rel=1e-3)
    assert model.mixing_htf(-1, 100.0, 0.25, R, C) == pytest.approx(H, rel=2e-3)
    # and the wanted harmonic is the factor for the shift, not its square or twice it
    assert abs(model.kernel_htf(-3, 100.0, FS, 0.25, R, C)) == pytest.approx(SINC_QUARTER / 3, rel=2e-3)


def test_mixing_region_pole_is_at_d_over_2pi_rc():
    R, C, D = 66.0, 70e-12, 0.25
    pole = D / (2 * np.pi * R * C)
    ratio = abs(model.kernel_htf(-1, pole, FS, D, R, C)) / abs(model.kernel_htf(-1, pole / 100, FS, D, R, C))
    assert ratio == pytest.approx(1 / math.sqrt(2), rel=0.02)


def ideal_mixer(R_sw=0.0, C=70e-12, v_b2=0.0, gain=1.0):
    return model.ideal(FS, RS, R_sw, C, v_b2=v_b2, gain=gain, temp=model.T0)


def test_four_paths_null_even_shifts():
    mixer = ideal_mixer()
    n = np.arange(-8, 9)
    y_i, y_q, H = mixer.outputs(n, 2e6)
    even = n % 2 == 0
    assert np.all(np.abs(y_i[even]) < 1e-12) and np.all(np.abs(y_q[even]) < 1e-12)
    # odd shifts add: each output is twice one path's HTF
    assert np.abs(y_i[~even]) == pytest.approx(2 * np.abs(H[0][~even]), rel=1e-12)
    assert np.abs(y_q[~even]) == pytest.approx(2 * np.abs(H[0][~even]), rel=1e-12)


def test_i_plus_jq_selects_the_upper_sideband():
    mixer = ideal_mixer()
    (y_i, y_q, _) = mixer.outputs(np.array([-1, 1]), 2e6)
    wanted, image = y_i + 1j * y_q
    assert abs(image) < 1e-12 * abs(wanted)
    assert mixer.irr_db(2e6) > 200


def test_swapped_quadrature_gives_negative_image_rejection():
    mixer = ideal_mixer()
    mixer.paths[1].start, mixer.paths[3].start = mixer.paths[3].start, mixer.paths[1].start
    assert mixer.irr_db(2e6) < -200


def image_rejection_db(gain_error, phase_deg):
    g, p = 1 + gain_error, math.radians(phase_deg)
    return 10 * math.log10((1 + 2 * g * math.cos(p) + g * g) / (1 - 2 * g * math.cos(p) + g * g))


def test_image_rejection_of_a_gain_and_phase_error():
    # 2% gain and 1.5 degrees on Q, as a buffer error: 35.7 dB
    mixer = ideal_mixer()
    mixer.buf_q = Buffer(1.02 * np.exp(1j * math.radians(1.5)), 0.0)
    assert mixer.irr_db(2e6) == pytest.approx(image_rejection_db(0.02, 1.5), abs=0.01)
    assert image_rejection_db(0.02, 1.5) == pytest.approx(35.7, abs=0.05)


def test_image_rejection_of_a_timing_error():
    # the Q windows late by 1 degree of the LO: the wanted sideband sees +1 degree on Q, so IRR is 41.2 dB
    mixer = ideal_mixer(C=1e-9)
    for k in (1, 3):
        mixer.paths[k].start += T / 360
    assert mixer.irr_db(2e6) == pytest.approx(image_rejection_db(0.0, 1.0), abs=0.02)


def test_gain_of_ideal_switches():
    # 2 * sinc(pi/4) = 5.11 dB for a large capacitor, at an IF far below the pole
    mixer = ideal_mixer(C=1e-7)
    assert mixer.gain_db(100.0) == pytest.approx(20 * math.log10(2 * SINC_QUARTER), abs=0.01)
    mixer = ideal_mixer(C=1e-7, gain=10 ** (10.7 / 20))
    assert mixer.gain_db(100.0) == pytest.approx(20 * math.log10(2 * SINC_QUARTER) + 10.7, abs=0.01)


def test_ideal_switches_and_quiet_buffer_give_3_9_db():
    expected = 10 * math.log10(2 / SINC_QUARTER**2)      # 3.92 dB
    assert expected == pytest.approx(3.92, abs=0.005)
    assert ideal_mixer(C=1e-9).nf_db(2e6) == pytest.approx(expected, abs=0.01)
    assert ideal_mixer(C=70e-12).nf_db(2e6) == pytest.approx(expected, abs=0.02)


def test_switch_noise_adds_in_proportion_to_its_resistance():
    # R_sw = R_s at T0 doubles the folded noise: F = (R_s + R_sw)/(2*D*R_s*sinc^2)
    F = 2 / (2 * 0.25 * SINC_QUARTER**2)
    assert ideal_mixer(R_sw=RS, C=1e-9).nf_db(2e6) == pytest.approx(10 * math.log10(F), abs=0.02)


def test_buffer_noise_adds_at_the_core_output():
    quiet = ideal_mixer(C=1e-9)
    terms, wanted = quiet.noise(2e6)
    loud = ideal_mixer(C=1e-9, v_b2=terms["source"])
    assert loud.nf_db(2e6) == pytest.approx(quiet.nf_db(2e6) + 10 * math.log10(2), abs=0.01)
    # the buffer's gain divides out of the noise figure
    assert ideal_mixer(C=1e-9, v_b2=terms["source"], gain=3.0).nf_db(2e6) == pytest.approx(loud.nf_db(2e6), abs=1e-9)


def test_shorter_duty_raises_the_noise_figure():
    # with the window below a quarter the source noise still folds as 1/D while the gain falls as sinc
    wide, narrow = ideal_mixer(C=1e-9), ideal_mixer(C=1e-9)
    for path in narrow.paths:
        path.D = 0.2
    # F = 1/(2*D*sinc(D)^2) for ideal switches and any duty up to a half
    expected = 10 * math.log10((0.25 * SINC_QUARTER**2) / (0.2 * np.sinc(0.2) ** 2))
    assert narrow.nf_db(2e6) - wide.nf_db(2e6) == pytest.approx(expected, abs=0.02)
    assert expected > 0.5


@pytest.mark.parametrize("field, value", [("D", float("nan")), ("D", 0.6), ("D", 0.0), ("C", 0.0),
                                          ("R_sw", -1.0), ("e_sw2", float("inf")), ("start", None),
                                          ("C", "70p")])
def test_bad_path_parameter_fails(field, value):
    mixer = ideal_mixer()
    setattr(mixer.paths[2], field, value)
    with pytest.raises(ModelError):
        mixer.nf_db(2e6)
    with pytest.raises(ModelError):
        mixer.gain_db(2e6)


def test_missing_path_or_buffer_figure_fails():
    mixer = ideal_mixer()
    mixer.paths = mixer.paths[:3]
    with pytest.raises(ModelError):
        mixer.gain_db(2e6)
    mixer = ideal_mixer()
    mixer.buf_i = Buffer(float("nan"), 0.0)
    with pytest.raises(ModelError):
        mixer.irr_db(2e6)
    mixer = ideal_mixer()
    mixer.buf_q = Buffer(1.0, -1e-18)
    with pytest.raises(ModelError):
        mixer.nf_db(2e6)
    with pytest.raises(ModelError):
        model.kernel_htf(-1, 2e6, FS, 0.25, 50.0, float("nan"))


def test_bad_output_name_fails():
    with pytest.raises(ModelError):
        ideal_mixer().nf_db(2e6, output="X")


def test_windows_without_quadrature_fail():
    # four windows at the same time cancel on I and on Q: there is no wanted sideband to judge
    mixer = Mixer(f_lo=FS, R_s=RS, paths=[Path(0.25, 0.0, 10.0, 70e-12, 0.0) for _ in range(4)],
                  buf_i=Buffer(1.0, 0.0), buf_q=Buffer(1.0, 0.0))
    with pytest.raises(ModelError):
        mixer.irr_db(2e6)
    with pytest.raises(ModelError):
        mixer.nf_db(2e6)
