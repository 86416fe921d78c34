import numpy as np
import pytest

from synthetic import LO, eight_path_tone, time_grid, write_raw

GAIN = 0.22
POLE = 5.5e6
AMPLITUDE = 6.32e-3
END = 2.0e-6

# the wanted tone on I + jQ, as eight_path_tone forms it from its first tone (phase 0.3 rad at the source)
WANTED = 2 * GAIN * (7 + 5 * np.sqrt(2)) * AMPLITUDE * np.sinc(1 / 8) / np.hypot(1, 2e6 / POLE)
WANTED_PHASE = 0.3 - np.arctan(2e6 / POLE)

# intermodulation products of the four tones on I + jQ: signed IF and level under the wanted tone (dB)
PRODUCTS = [(5e6, 54), (7e6, 56), (-1e6, 58), (-3e6, 60), (6e6, 62), (-5e6, 64), (8e6, 66), (-7e6, 68)]

# An off-grid product half a bin off the integer-MHz grid and 3.5 bins from the wanted tone, and differential LO
# ripple at each LO harmonic over the wanted tone. The bench case has three times the ripple of the tt tone run
# (LO, 7xLO and 9xLO at 2.7%, 0.28% and 0.12% on differential I) and its off-grid product 30 dB over the tt run's
# off-grid content (about 110 dB under the wanted tone over 0.5 us to 2.0 us of a 2.0 us run). The strong case
# has ten to forty times the ripple and the off-grid product 60 dB down.
CONTENT = {
    "bench": {"off_grid": (5.5e6, 80), "ripple": {1: 0.08, 7: 0.0085, 9: 0.0036}},
    "strong": {"off_grid": (5.5e6, 60),
               "ripple": {1: 0.3, 2: 0.1, 3: 0.2, 4: 0.1, 5: 0.1, 6: 0.05, 7: 0.1, 8: 0.05}},
}


def signals(envelope=None, content="bench"):
    """The eight-path tone case with the bench's products, LO ripple on the outputs and the wanted tone's amplitude
    scaled by envelope(time)."""
    time = time_grid(end=END)
    columns = eight_path_tone(time, GAIN, amplitude=AMPLITUDE, pole=POLE)
    in_phase = columns["v(ip)"] - columns["v(in)"]
    quadrature = columns["v(qp)"] - columns["v(qn)"]

    if envelope is not None:
        angle = 2 * np.pi * 2e6 * time + WANTED_PHASE
        change = envelope(time) - 1
        in_phase = in_phase + change * WANTED * np.cos(angle)
        quadrature = quadrature + change * WANTED * np.sin(angle)

    for k, (frequency, under_db) in enumerate(PRODUCTS + [CONTENT[content]["off_grid"]]):
        size = WANTED * 10 ** (-under_db / 20)
        angle = 2 * np.pi * frequency * time + 0.9 * k
        in_phase = in_phase + size * np.cos(angle)
        quadrature = quadrature + size * np.sin(angle)

    for n, share in CONTENT[content]["ripple"].items():
        angle = 2 * np.pi * n * LO * time + 0.4 * n
        in_phase = in_phase + share * WANTED * np.cos(angle)
        quadrature = quadrature + share * WANTED * np.cos(angle - n * np.pi / 2)

    columns["v(ip)"], columns["v(in)"] = 0.4 + in_phase / 2, 0.4 - in_phase / 2
    columns["v(qp)"], columns["v(qn)"] = 0.4 + quadrature / 2, 0.4 - quadrature / 2
    return columns


def rise(start, percent):
    """Linear envelope that rises by percent of its value at the second window's centre between the two centres."""
    second = start + 1.0e-6
    return lambda time: 1 + percent / 100 * (time - second) / 0.5e-6


def window_mean(envelope, start, end):
    time = np.linspace(start, end, 20001)
    return np.trapezoid(envelope(time), time) / (end - start)


@pytest.fixture
def drift_raw(tmp_path):
    def build(envelope=None, content="bench"):
        return write_raw(tmp_path / "tone8.raw", signals(envelope, content))
    return build


def drift_pct(figures, path, start):
    argv = ["tone8", "--raw", path]
    if start is not None:
        argv.append(f"--drift-start={start}")
    return figures(*argv)["drift_pct"]


STRONG_MISS = pytest.mark.xfail(
    strict=True, reason="the strong case's off-grid product, 60 dB down and 3.5 bins from the wanted tone, leaks "
                        "about a tenth of its size into the 2 MHz bin of each window, and with the strong ripple "
                        "reads 0.019% at these starts")


@pytest.mark.parametrize("content, start", [
    ("bench", None), ("bench", 0.0), ("bench", 0.3e-6), ("bench", 0.5e-6),
    pytest.param("strong", None, marks=STRONG_MISS), pytest.param("strong", 0.0, marks=STRONG_MISS),
    ("strong", 0.3e-6), pytest.param("strong", 0.5e-6, marks=STRONG_MISS),
])
def test_steady_tones_read_no_drift(drift_raw, figures, content, start):
    assert drift_pct(figures, drift_raw(content=content), start) < 0.01


@pytest.mark.parametrize("content", CONTENT)
@pytest.mark.parametrize("start", [0.0, 0.3e-6, 0.5e-6])
@pytest.mark.parametrize("percent", [1.0, -1.0])
def test_rise_of_one_percent(drift_raw, figures, content, start, percent):
    assert drift_pct(figures, drift_raw(rise(start, percent), content=content), start) == pytest.approx(1.0, abs=0.05)


IMAGE_MISS = pytest.mark.xfail(
    strict=True, reason="the 2 MHz bin of differential I carries an image term, the envelope's change across the "
                        "window over 4 pi x 2 MHz x 1 us (about 25), which differs between the windows by up to "
                        "0.16 pp for this settling, and with the strong content it reads 1.231% against window "
                        "means of 1.176%")


@pytest.mark.parametrize("content, start", [
    ("bench", 0.0), ("bench", 0.3e-6), pytest.param("strong", 0.0, marks=IMAGE_MISS), ("strong", 0.3e-6),
])
def test_settling_reads_the_window_means(drift_raw, figures, content, start):
    def settling(time):
        return 1 - 0.05 * np.exp(-time / 0.3e-6)
    first = window_mean(settling, start, start + 1e-6)
    second = window_mean(settling, start + 0.5e-6, start + 1.5e-6)
    expected = (second - first) / second * 100
    assert drift_pct(figures, drift_raw(settling, content=content), start) == pytest.approx(expected, abs=0.05)


def test_wanted_tone_of_the_case(drift_raw, figures):
    result = figures("tone8", "--raw", drift_raw())
    assert result["gain_db"] == pytest.approx(20 * np.log10(WANTED / AMPLITUDE), abs=0.01)


@pytest.mark.parametrize("start", [-0.1e-6, 0.6e-6])
def test_drift_window_outside_the_raw_fails(drift_raw, failure, start):
    code, result, err = failure("tone8", "--raw", drift_raw(), f"--drift-start={start}")
    assert code == 1 and not result and "outside" in err


def test_default_pair_outside_the_raw_fails(tmp_path, failure):
    path = write_raw(tmp_path / "tone8.raw", eight_path_tone(time_grid(end=1.2e-6), GAIN, pole=POLE))
    code, result, err = failure("tone8", "--raw", path, "--window", "0.2e-6", "1.2e-6")
    assert code == 1 and not result and "outside" in err


def test_drift_start_is_for_tone8(tmp_path, failure, grid, tone_signals, raw_writer):
    path = raw_writer(tmp_path / "tone.raw", tone_signals(grid(), 1.8))
    code, result, err = failure("tone", "--raw", path, "--drift-start", 0.3e-6)
    assert code == 1 and not result and "tone8" in err


def test_missing_file_fails(tmp_path, module):
    run = module(["tone8", "--raw", tmp_path / "absent.raw", "--drift-start", 0.3e-6])
    assert run.returncode != 0 and "=" not in run.stdout and run.stderr.strip()


def test_cut_file_fails(drift_raw, module):
    path = drift_raw()
    path.write_bytes(path.read_bytes()[:-1000])
    run = module(["tone8", "--raw", path, "--drift-start", 0.3e-6])
    assert run.returncode != 0 and "=" not in run.stdout and run.stderr.strip()
