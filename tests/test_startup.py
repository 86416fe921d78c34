import numpy as np
import pytest

from conftest import run_cli, write_raw


def supply_case(settle_vdd, settle_en, restart_level=1.0, end=45e-6, running=2.1e-3):
    """Supply ramp to 1.8 V at 10 us, enable low from 25 us to 30 us, current settling exponentially."""
    time = np.linspace(0, end, 45001)
    supply = np.clip(time / 10e-6, 0, 1) * 1.8
    enable = np.where((time > 25e-6) & (time < 30e-6), 0.0, supply)
    powered = 9e-6

    # a first-order approach of time constant tau crosses the 5% band at tau ln 20
    def approach(start, settle, level):
        tau = settle / np.log(20)
        return np.where(time > start, level * (1 - np.exp(-(time - start) / tau)), 0.0)

    current = np.where(time < 25e-6, approach(powered, settle_vdd, running), 0.0)
    current = current + np.where(time >= 30e-6, approach(30e-6, settle_en, restart_level * running), 0.0)
    current = current + 1e-7
    return {"time": time, "v(vdd)": supply, "v(en)": enable, "i(vsup)": -current}


@pytest.mark.parametrize("settle_vdd, settle_en", [(3e-6, 1e-6), (1e-6, 3e-6)])
def test_settle_is_the_later_of_both_starts(tmp_path, capsys, settle_vdd, settle_en):
    raw = write_raw(tmp_path / "startup.raw", supply_case(settle_vdd, settle_en))
    code, figures, err = run_cli(["startup", "--raw", raw], capsys)
    assert code == 0, err
    assert figures["settle_vdd_us"] == pytest.approx(settle_vdd * 1e6, rel=0.02)
    assert figures["settle_en_us"] == pytest.approx(settle_en * 1e6, rel=0.02)
    assert figures["settle_us"] == pytest.approx(max(settle_vdd, settle_en) * 1e6, rel=0.02)
    assert figures["run_low_ma"] == pytest.approx(2.1, rel=0.01)
    assert figures["run_high_ma"] == pytest.approx(2.1, rel=0.01)
    assert figures["idle_ua"] == pytest.approx(0.1, rel=0.01)


def test_restart_at_another_current_shows(tmp_path, capsys):
    raw = write_raw(tmp_path / "startup.raw", supply_case(2e-6, 2e-6, restart_level=0.5))
    code, figures, err = run_cli(["startup", "--raw", raw], capsys)
    assert code == 0, err
    assert figures["run_low_ma"] == pytest.approx(1.05, rel=0.01)
    assert figures["run_high_ma"] == pytest.approx(2.1, rel=0.01)


def test_dead_restart_fails(tmp_path, capsys):
    case = supply_case(2e-6, 2e-6, restart_level=0.0)
    case["i(vsup)"] = np.where(case["time"] >= 30e-6, 0.0, case["i(vsup)"])
    raw = write_raw(tmp_path / "startup.raw", case)
    code, figures, err = run_cli(["startup", "--raw", raw], capsys)
    assert code == 1 and not figures
    assert "no running current" in err


def test_current_still_moving_at_the_end_fails(tmp_path, capsys):
    raw = write_raw(tmp_path / "startup.raw", supply_case(2e-6, 40e-6))
    code, figures, err = run_cli(["startup", "--raw", raw], capsys)
    assert code == 1 and not figures
    assert "outside 5%" in err


def test_enable_never_returning_fails(tmp_path, capsys):
    case = supply_case(2e-6, 2e-6)
    case["v(en)"] = np.where(case["time"] > 25e-6, 0.0, case["v(en)"])
    raw = write_raw(tmp_path / "startup.raw", case)
    code, figures, err = run_cli(["startup", "--raw", raw], capsys)
    assert code == 1 and not figures
