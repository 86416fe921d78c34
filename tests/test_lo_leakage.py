import numpy as np
import pytest

LO = 431.92e6
START = 0.4e-6
PERIODS = 128
LEVELS = {1: 1.2e-5, 2: 3.0e-6, 3: 4.0e-5, 4: 0.021}


def dbm(amplitude):
    return 10 * np.log10(amplitude**2 / 100 / 1e-3)


def fine_grid(end=0.75e-6):
    """Uneven steps of 2 ps to 6 ps, fine enough for the eighth harmonic."""
    steps = np.random.default_rng(3).uniform(2e-12, 6e-12, int(end / 2e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < end], end)


@pytest.fixture
def leakage_raw(tmp_path, raw_writer):
    def build(levels=LEVELS, ramp=0.0, offset=-2e-4):
        time = fine_grid()
        growth = 1 + ramp * (time - START) / (PERIODS / LO)
        pin = offset + sum(growth * level * np.cos(2 * np.pi * n * LO * time + 0.7 * n) for n, level in levels.items())
        pin += 2e-3 * np.cos(2 * np.pi * 8 * LO * time)
        return raw_writer(tmp_path / "lo_leakage.raw", {"time": time, "v(rf)": pin})
    return build


def leakage(figures, path, *options):
    return figures("lo_leakage", "--raw", path, "--start", START, "--periods", PERIODS, *options)


def test_levels_into_the_source(leakage_raw, figures):
    result = leakage(figures, leakage_raw())
    for n, level in LEVELS.items():
        assert result[f"leak{n}x_dbm"] == pytest.approx(dbm(level), abs=0.1), n
    assert result["settle_db"] < 0.01
    assert result["rf_dc_mv"] == pytest.approx(-0.2, abs=1e-3)


def test_doubled_harmonic_reads_6_db_more(leakage_raw, figures):
    doubled = LEVELS | {3: 2 * LEVELS[3]}
    result = leakage(figures, leakage_raw(doubled))
    assert result["leak3x_dbm"] - dbm(LEVELS[3]) == pytest.approx(6.02, abs=0.02)
    assert result["leak4x_dbm"] == pytest.approx(dbm(LEVELS[4]), abs=0.02)


def test_growing_leakage_is_not_settled(leakage_raw, figures):
    # the strongest harmonic alone changes by this much; a weaker one picks up the ramp's sidebands too
    result = leakage(figures, leakage_raw(ramp=0.2))
    assert result["settle_db"] > 20 * np.log10(1.15 / 1.05) - 0.05


def test_odd_period_count_fails(leakage_raw, failure):
    code, result, err = failure("lo_leakage", "--raw", leakage_raw(), "--start", START, "--periods", 127)
    assert code == 1 and not result and "even --periods" in err


def test_window_beyond_the_run_fails(leakage_raw, failure):
    code, result, err = failure("lo_leakage", "--raw", leakage_raw(), "--start", START, "--periods", 200)
    assert code == 1 and not result and "outside the data" in err


def test_missing_pin_fails(tmp_path, raw_writer, failure):
    time = fine_grid()
    path = raw_writer(tmp_path / "lo_leakage.raw", {"time": time, "v(src)": np.zeros_like(time)})
    code, result, err = failure("lo_leakage", "--raw", path, "--start", START, "--periods", PERIODS)
    assert code == 1 and not result and "v(rf)" in err
