import numpy as np
import pytest

LO = 431.92e6
GAIN = 3.4
WINDOW = (0.5e-6, 1.5e-6)


@pytest.fixture
def tone_raw(tmp_path, grid, tone_signals, raw_writer):
    def build(time=None, **options):
        time = grid() if time is None else time
        return raw_writer(tmp_path / "tone.raw", tone_signals(time, **options))
    return build


def assert_gain(result, gain):
    assert result["gain_db"] == pytest.approx(20 * np.log10(1.8 * gain), abs=0.05)


def image_rejection_db(gain_error, phase_error_deg):
    ratio, phase = 1 + gain_error, np.radians(phase_error_deg)
    return 10 * np.log10((1 + 2 * ratio * np.cos(phase) + ratio**2) / (1 - 2 * ratio * np.cos(phase) + ratio**2))


def test_wanted_tone(tone_raw, figures):
    result = figures("tone", "--raw", tone_raw(gain=GAIN))
    assert result["if_mhz"] == pytest.approx(2.0, abs=0.01)
    assert_gain(result, GAIN)
    assert result["irr_db"] > 60
    assert result["vopen_mv"] == pytest.approx(6.32, rel=1e-6)
    assert result["power_mw"] == pytest.approx(1.8 * 2.5 + 0.01 * 0.4 / 2, rel=1e-4)
    assert not any(name.startswith(("overlap", "phase")) for name in result)


def test_swapped_quadrature_reads_as_image(tone_raw, figures):
    result = figures("tone", "--raw", tone_raw(gain=GAIN, swap=True))
    assert result["if_mhz"] == pytest.approx(-2.0, abs=0.01)
    assert result["irr_db"] < -60
    assert_gain(result, GAIN)


def test_image_tone(tone_raw, figures):
    result = figures("tone", "--raw", tone_raw(gain=GAIN, rf=429.92e6), "--rf", 429.92e6)
    assert result["if_mhz"] == pytest.approx(-2.0, abs=0.01)
    assert result["irr_db"] > 60
    assert_gain(result, GAIN)


def test_doubled_gain_is_caught(tone_raw, figures):
    result = figures("tone", "--raw", tone_raw(gain=2 * GAIN))
    assert result["gain_db"] - 20 * np.log10(1.8 * GAIN) == pytest.approx(6.02, abs=0.05)
    with pytest.raises(AssertionError):
        assert_gain(result, GAIN)


@pytest.mark.parametrize("gain_error, phase_error_deg", [(0.02, 1.5), (-0.05, -4.0), (0.0, 3.6)])
def test_imbalance_matches_formula(tone_raw, figures, gain_error, phase_error_deg):
    path = tone_raw(gain=GAIN, gain_error=gain_error, phase_error_deg=phase_error_deg)
    result = figures("tone", "--raw", path)
    assert result["irr_db"] == pytest.approx(image_rejection_db(gain_error, phase_error_deg), abs=0.1)
    assert result["if_mhz"] == pytest.approx(2.0, abs=0.01)


def test_window_outside_data(tone_raw, failure):
    code, result, err = failure("tone", "--raw", tone_raw(gain=GAIN), "--window", 0.5e-6, 1.7e-6)
    assert code == 1 and not result and "outside the data" in err


def test_window_end_one_rounding_short(tmp_path, grid, tone_signals, raw_writer, figures, failure):
    time = grid(end=1.5e-6)
    time[-1] = 1.4999999999999998e-6
    path = raw_writer(tmp_path / "tone.raw", tone_signals(time, gain=GAIN))
    assert_gain(figures("tone", "--raw", path), GAIN)

    # a whole step short is still outside the data
    time = grid(end=1.5e-6)[:-1]
    path = raw_writer(tmp_path / "tone.raw", tone_signals(time, gain=GAIN))
    code, result, err = failure("tone", "--raw", path)
    assert code == 1 and not result and "outside the data" in err


@pytest.mark.parametrize("slope", [0.0, 2e4, -2e4])
def test_drift_between_window_halves(tmp_path, grid, tone_signals, raw_writer, figures, slope):
    time = grid()
    signals = tone_signals(time, gain=GAIN)
    envelope = 1 + slope * (time - 1e-6)
    for name in ("v(ip)", "v(in)", "v(qp)", "v(qn)"):
        signals[name] = 0.4 + (signals[name] - 0.4) * envelope
    result = figures("tone", "--raw", raw_writer(tmp_path / "tone.raw", signals))

    # each half reads the mean envelope over its half, 1 -+ slope * 0.25 us
    first, second = 1 - slope * 0.25e-6, 1 + slope * 0.25e-6
    assert result["drift_pct"] == pytest.approx(abs(second - first) / second * 100, abs=0.01)


def test_off_bin_window_fails(tone_raw, failure):
    code, result, err = failure("tone", "--raw", tone_raw(gain=GAIN), "--window", 0.5e-6, 1.25e-6)
    assert code == 1 and not result and "not on a bin" in err


def test_dead_source_fails(tmp_path, grid, tone_signals, raw_writer, failure):
    signals = tone_signals(grid(), gain=GAIN)
    signals["v(src)"] = np.zeros_like(signals["time"])
    code, result, err = failure("tone", "--raw", raw_writer(tmp_path / "tone.raw", signals))
    assert code == 1 and not result and "non-finite" in err


def test_signoff_dir(tmp_path, tone_raw, figures, monkeypatch):
    tone_raw(gain=GAIN)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert_gain(figures("tone"), GAIN)


# gate timing

VDD, VTN = 1.8, 0.3
RISE, FALL = 60e-12, 50e-12
QUARTER = 0.25 / LO


def gate_edges(overlaps_ps, width_trims_ps, first=100e-12):
    """Rise and fall starts of four trapezoid gates with the given overlaps above VTN."""
    lead, lag = RISE * VTN / VDD, FALL * (1 - VTN / VDD)
    rises, falls, rise = [], [], first
    for overlap, trim in zip(np.array(overlaps_ps) * 1e-12, np.array(width_trims_ps) * 1e-12):
        width = QUARTER - (lag - lead) + overlap + trim
        rises.append(rise)
        falls.append(rise + width)
        rise += width + lag - lead - overlap
    return np.array(rises), np.array(falls)


def intervals(rise, fall, level, count):
    start = rise + np.arange(count) / LO
    return start + RISE * level / VDD, start + (fall - rise) + FALL * (1 - level / VDD)


def overlap_time(first, second):
    start = np.maximum.outer(first[0], second[0]).clip(min=WINDOW[0])
    end = np.minimum.outer(first[1], second[1]).clip(max=WINDOW[1])
    return np.sum(np.clip(end - start, 0, None))


@pytest.fixture
def gate_raw(tmp_path, grid, tone_signals, raw_writer):
    def build(rises, falls):
        count = int(1.6e-6 * LO) + 2
        corners = [np.column_stack([start + np.arange(count) / LO for start in (rise, rise + RISE, fall, fall + FALL)])
                   .ravel() for rise, fall in zip(rises, falls)]
        signals = tone_signals(grid(extra=np.concatenate(corners)), gain=GAIN)
        for k, times in enumerate(corners):
            levels = np.tile([0.0, VDD, VDD, 0.0], len(times) // 4)
            signals[f"v(xcore.g{k})"] = np.interp(signals["time"], times, levels, left=0.0)
        return raw_writer(tmp_path / "tone.raw", signals)
    return build


@pytest.mark.parametrize("overlaps_ps, worst", [([15, 5, 8, 3], 0), ([3, 5, 8, 15], 3), ([2, 11, 4, 6], 1)])
def test_gate_overlap_and_width(gate_raw, figures, overlaps_ps, worst):
    rises, falls = gate_edges(overlaps_ps, [6, -2, -6, 2])
    path = gate_raw(rises, falls)
    result = figures("tone", "--raw", path, "--gates", "xcore.g0,xcore.g1,v(xcore.g2),V(XCORE.G3)", "--vtn", VTN)

    count = int(1.6e-6 * LO) + 2
    span = WINDOW[1] - WINDOW[0]
    periods = span * LO
    above_vtn = [intervals(rises[k], falls[k], VTN, count) for k in range(4)]
    overlaps = [overlap_time(above_vtn[k], above_vtn[(k + 1) % 4]) / periods * 1e12 for k in range(4)]
    assert np.argmax(overlaps) == worst
    assert overlaps[worst] == pytest.approx(overlaps_ps[worst], abs=0.1)
    assert result["overlap_ps"] == pytest.approx(overlaps[worst], abs=0.01)
    assert result["gap_ps"] == pytest.approx(-overlaps_ps[worst], abs=0.1)

    for k in range(4):
        high = intervals(rises[k], falls[k], VDD / 2, count)
        assert result[f"phase{k}_width_ps"] == pytest.approx(overlap_time(high, high) / periods * 1e12, abs=0.01)
        assert result[f"phase{k}_duty"] == pytest.approx(overlap_time(above_vtn[k], above_vtn[k]) / span, abs=1e-6)
    expected = overlaps_ps[0] - overlaps_ps[2] + 12
    assert result["phase0_width_ps"] - result["phase2_width_ps"] == pytest.approx(expected, abs=0.1)


def test_gate_gap(gate_raw, figures):
    rises, falls = gate_edges([-20, -12, -30, -15], [0, 0, 0, 0])
    result = figures("tone", "--raw", gate_raw(rises, falls), "--gates", "xcore.g0,xcore.g1,xcore.g2,xcore.g3")
    assert result["overlap_ps"] == 0
    assert result["gap_ps"] == pytest.approx(12, abs=0.1)


def test_gate_gap_at_the_window_edge(gate_raw, figures):
    # the window opens between the fall of gate 0 and the rise of gate 1
    rises, falls = gate_edges([-20, -12, -30, -15], [0, 0, 0, 0], first=WINDOW[0] * LO % 1 / LO - 0.25 / LO + 5e-12)
    result = figures("tone", "--raw", gate_raw(rises, falls), "--gates", "xcore.g0,xcore.g1,xcore.g2,xcore.g3")
    assert result["gap_ps"] == pytest.approx(12, abs=0.1)


def test_gate_list_needs_four(tone_raw, failure):
    code, result, err = failure("tone", "--raw", tone_raw(gain=GAIN), "--gates", "ip,in,qp")
    assert code == 1 and not result and "four" in err


# failures of the command itself

def assert_failed(run):
    assert run.returncode != 0
    assert "=" not in run.stdout
    assert run.stderr.strip()


def test_command_on_good_file(tone_raw, module):
    run = module(["tone", "--raw", tone_raw(gain=GAIN)])
    assert run.returncode == 0, run.stderr
    names = [line.split(" = ")[0] for line in run.stdout.splitlines()]
    assert names == ["if_mhz", "gain_db", "irr_db", "drift_pct", "power_mw", "vopen_mv"]


def test_command_on_missing_file(tmp_path, module):
    assert_failed(module(["tone", "--raw", tmp_path / "absent.raw"]))


def test_command_on_cut_file(tone_raw, module):
    path = tone_raw(gain=GAIN)
    path.write_bytes(path.read_bytes()[:-1000])
    assert_failed(module(["tone", "--raw", path]))


def test_command_on_garbled_header(tone_raw, module):
    path = tone_raw(gain=GAIN)
    blob = path.read_bytes()
    path.write_bytes(blob.replace(b"No. Points:", b"No Points", 1))
    assert_failed(module(["tone", "--raw", path]))


def test_command_on_missing_vector(tmp_path, grid, tone_signals, raw_writer, module):
    signals = tone_signals(grid(), gain=GAIN)
    del signals["v(qn)"]
    assert_failed(module(["tone", "--raw", raw_writer(tmp_path / "tone.raw", signals)]))


def test_tone_near_the_third_harmonic(tmp_path, grid, raw_writer, figures):
    # 3xLO + 2 MHz converts to the image side of I + jQ, at one third of the wanted gain
    time = grid()
    rf = 3 * LO + 2e6
    source = 6.32e-3 * np.cos(2 * np.pi * rf * time + 0.3)
    in_phase = GAIN * 0.6 * 6.32e-3 * np.cos(2 * np.pi * 2e6 * time + 1.0)
    quadrature = -GAIN * 0.6 * 6.32e-3 * np.sin(2 * np.pi * 2e6 * time + 1.0)
    signals = {"time": time, "v(src)": source, "v(ip)": 0.4 + in_phase / 2, "v(in)": 0.4 - in_phase / 2,
               "v(qp)": 0.4 + quadrature / 2, "v(qn)": 0.4 - quadrature / 2,
               "v(vdd)": np.full_like(time, 1.8), "i(vsup)": np.full_like(time, -2.5e-3)}
    result = figures("tone", "--raw", raw_writer(tmp_path / "tone.raw", signals), "--rf", rf)
    assert result["gain_db"] == pytest.approx(20 * np.log10(GAIN * 0.6), abs=0.05)
    assert result["if_mhz"] == pytest.approx(-2.0, abs=0.01)
