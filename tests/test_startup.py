import numpy as np
import pytest

from conftest import run_cli, run_module, write_raw

FLOOR = ["--floor-ma", 0.5]


def supply_case(settle_vdd, settle_en, restart_level=1.0, end=45e-6, running=2.1e-3, overshoot=0.0, points=45001,
                pin_events=()):
    """Supply ramp to 1.8 V at 10 us, enable low from 25 us to 30 us, current settling exponentially.

    overshoot adds a peak of that share of the running current 0.5 us after EN rises. Each pin event (time, volts)
    adds a short pulse of that height to the VDD pin, which otherwise follows the bench supply.
    """
    time = np.linspace(0, end, points)
    supply = np.clip(time / 10e-6, 0, 1) * 1.8
    pin = supply.copy()
    for at, height in pin_events:
        pin = pin + height * np.exp(-(((time - at) / 20e-9) ** 2))
    enable = np.where((time > 25e-6) & (time < 30e-6), 0.0, supply)
    powered = 9e-6

    # a first-order approach of time constant tau crosses the 5% band at tau ln 20
    def approach(start, settle, level):
        tau = settle / np.log(20)
        return np.where(time > start, level * (1 - np.exp(-(time - start) / tau)), 0.0)

    current = np.where(time < 25e-6, approach(powered, settle_vdd, running), 0.0)
    current = current + np.where(time >= 30e-6, approach(30e-6, settle_en, restart_level * running), 0.0)
    current = current + 1e-7
    current = current + overshoot * running * np.exp(-(((time - 30.5e-6) / 20e-9) ** 2))
    return {"time": time, "v(supply)": supply, "v(vdd)": pin, "v(en)": enable, "i(vsup)": -current}


def run_startup(path, capsys, *extra):
    return run_cli(["startup", "--raw", path, *FLOOR, *extra], capsys)


@pytest.mark.parametrize("settle_vdd, settle_en", [(3e-6, 1e-6), (1e-6, 3e-6)])
def test_settle_is_the_later_of_both_starts(tmp_path, capsys, settle_vdd, settle_en):
    raw = write_raw(tmp_path / "startup.raw", supply_case(settle_vdd, settle_en))
    code, figures, err = run_startup(raw, capsys)
    assert code == 0, err
    assert figures["settle_vdd_us"] == pytest.approx(settle_vdd * 1e6, rel=0.02)
    assert figures["settle_en_us"] == pytest.approx(settle_en * 1e6, rel=0.02)
    assert figures["settle_us"] == pytest.approx(max(settle_vdd, settle_en) * 1e6, rel=0.02)
    assert figures["run_vdd_ma"] == pytest.approx(2.1, rel=0.01)
    assert figures["run_en_ma"] == pytest.approx(2.1, rel=0.01)
    assert figures["restart_ratio"] == pytest.approx(1.0, rel=0.01)
    assert figures["idle_ua"] == pytest.approx(0.1, rel=0.01)


def test_restart_at_another_current_shows(tmp_path, capsys):
    raw = write_raw(tmp_path / "startup.raw", supply_case(2e-6, 2e-6, restart_level=0.5))
    code, figures, err = run_startup(raw, capsys)
    assert code == 0, err
    assert figures["run_en_ma"] == pytest.approx(1.05, rel=0.01)
    assert figures["restart_ratio"] == pytest.approx(0.5, rel=0.01)


@pytest.mark.parametrize("overshoot", [0.0, 0.3, 2.0])
def test_peak_after_enable(tmp_path, capsys, overshoot):
    # the exponential approach itself never exceeds its final value
    raw = write_raw(tmp_path / "startup.raw", supply_case(2e-6, 0.2e-6, overshoot=overshoot))
    code, figures, err = run_startup(raw, capsys)
    assert code == 0, err
    assert figures["peak_ratio"] == pytest.approx(1 + overshoot, abs=0.02)


def test_settling_between_coarse_steps(tmp_path, capsys):
    # 20 ns steps, as the solver takes them away from EN
    raw = write_raw(tmp_path / "startup.raw", supply_case(1.234e-6, 0.3e-6, points=2251))
    code, figures, err = run_startup(raw, capsys)
    assert code == 0, err
    assert figures["settle_vdd_us"] == pytest.approx(1.234, abs=0.003)


@pytest.mark.parametrize("events", [
    [(30.5e-6, -0.004), (31e-6, -0.012), (32e-6, 0.005), (33e-6, 0.002)],
    [(30.5e-6, 0.002), (31e-6, 0.005), (32e-6, -0.012), (33e-6, -0.004)],
])
def test_pin_excursion_after_enable(tmp_path, capsys, events):
    # the deeper dip before EN rises is not counted
    case = supply_case(2e-6, 0.2e-6, pin_events=[(20e-6, -0.05), *events])
    raw = write_raw(tmp_path / "startup.raw", case)
    code, figures, err = run_startup(raw, capsys)
    assert code == 0, err
    assert figures["vdd_pin_droop_mv"] == pytest.approx(12.0, abs=0.05)
    assert figures["vdd_pin_overshoot_mv"] == pytest.approx(5.0, abs=0.05)
    assert figures["peak_ratio"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("vector", ["v(vdd)", "v(supply)"])
def test_missing_supply_vector_fails(tmp_path, capsys, vector):
    case = supply_case(2e-6, 2e-6)
    del case[vector]
    raw = write_raw(tmp_path / "startup.raw", case)
    code, figures, err = run_startup(raw, capsys)
    assert code == 1 and not figures and vector in err


def test_dead_restart_leaves_settling_out(tmp_path, capsys):
    case = supply_case(2e-6, 2e-6, restart_level=0.0)
    raw = write_raw(tmp_path / "startup.raw", case)
    code, figures, err = run_startup(raw, capsys)
    assert code == 0, err
    assert "settle_us" not in figures and "settle_en_us" not in figures and "peak_ratio" not in figures
    assert figures["settle_vdd_us"] == pytest.approx(2.0, rel=0.02)
    assert figures["run_en_ma"] == pytest.approx(1e-4, rel=0.01)
    assert "never started" in err


def test_dead_after_supply_ramp_leaves_settling_out(tmp_path, capsys):
    case = supply_case(2e-6, 2e-6)
    case["i(vsup)"] = np.where(case["time"] < 25e-6, -1e-7, case["i(vsup)"])
    raw = write_raw(tmp_path / "startup.raw", case)
    code, figures, err = run_startup(raw, capsys)
    assert code == 0, err
    assert "settle_us" not in figures and "settle_vdd_us" not in figures
    assert figures["settle_en_us"] == pytest.approx(2.0, rel=0.02)
    assert "after VDD" in err and "never started" in err


def test_floor_is_taken_from_the_command(tmp_path, capsys):
    raw = write_raw(tmp_path / "startup.raw", supply_case(2e-6, 2e-6, running=0.4e-3))
    code, figures, err = run_startup(raw, capsys)
    assert code == 0 and "settle_us" not in figures and "never started" in err
    code, figures, err = run_cli(["startup", "--raw", raw, "--floor-ma", 0.2], capsys)
    assert code == 0, err
    assert figures["settle_us"] == pytest.approx(2.0, rel=0.02)


def test_current_still_moving_at_the_end_leaves_settling_out(tmp_path, capsys):
    raw = write_raw(tmp_path / "startup.raw", supply_case(2e-6, 40e-6))
    code, figures, err = run_startup(raw, capsys)
    assert code == 0, err
    assert "settle_us" not in figures and "settle_en_us" not in figures
    assert "outside 5%" in err


def test_missing_floor_fails(tmp_path, capsys):
    raw = write_raw(tmp_path / "startup.raw", supply_case(2e-6, 2e-6))
    code, figures, err = run_cli(["startup", "--raw", raw], capsys)
    assert code == 1 and not figures and "--floor-ma" in err


def test_enable_never_returning_fails(tmp_path, capsys):
    case = supply_case(2e-6, 2e-6)
    case["v(en)"] = np.where(case["time"] > 25e-6, 0.0, case["v(en)"])
    raw = write_raw(tmp_path / "startup.raw", case)
    code, figures, err = run_startup(raw, capsys)
    assert code == 1 and not figures


def test_missing_raw_fails(tmp_path):
    result = run_module(["startup", "--raw", tmp_path / "startup.raw", *FLOOR])
    assert result.returncode == 1 and not result.stdout and "cannot read" in result.stderr


def test_truncated_raw_fails(tmp_path):
    raw = write_raw(tmp_path / "startup.raw", supply_case(2e-6, 2e-6))
    raw.write_bytes(raw.read_bytes()[:-5000])
    result = run_module(["startup", "--raw", raw, *FLOOR])
    assert result.returncode == 1 and not result.stdout and "cut short" in result.stderr
