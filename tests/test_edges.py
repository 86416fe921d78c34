import numpy as np
import pytest

from quadmix import edges

VDD = 1.8
LO = 431.92e6


def fine_grid(end, step=2e-12, seed=5):
    steps = np.random.default_rng(seed).uniform(0.5 * step, 1.5 * step, int(end / step) + 1)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < end], end)


def square(time, period, delay, edge, high=VDD, low=0.0):
    """A square wave of 50% duty whose rising edge is centred at delay, with linear edges of the given length."""
    phase = np.mod(time - delay + period / 4, period) - period / 4
    level = np.minimum(phase / edge + 0.5, (period / 2 - phase) / edge + 0.5)
    return low + (high - low) * np.clip(level, 0, 1)


def divider_run(clock, q_lag=0.5, swing=VDD, tail=40):
    period = 1 / clock
    time = fine_grid(tail * period)
    columns = {
        "time": time,
        "v(ck_p)": square(time, period, 0.0, 50e-12),
        "v(i)": square(time, 2 * period, 0.2 * period, 60e-12, high=swing),
        "v(ib)": square(time, 2 * period, 1.2 * period, 60e-12, high=swing),
        "v(q)": square(time, 2 * period, (0.2 + q_lag) * period, 60e-12, high=swing),
        "v(qb)": square(time, 2 * period, (1.2 + q_lag) * period, 60e-12, high=swing),
    }
    return columns


def write_divider(tmp_path, raw_writer, runs):
    for k, (clock, options) in enumerate(runs):
        raw_writer(tmp_path / f"toggle_{k}.raw", divider_run(clock, **options))
    return tmp_path


def test_divider_highest_dividing_clock(tmp_path, raw_writer):
    clocks = [863.84e6 * (1 + 0.1 * k) for k in range(5)]
    runs = [(f, {}) for f in clocks[:3]] + [(clocks[3], {"swing": 0.8}), (clocks[4], {})]
    result = edges.divider_toggle(edges._numbered(write_divider(tmp_path, raw_writer, runs), "toggle"))
    assert result["fmax_mhz"] == pytest.approx(clocks[2] / 1e6, rel=1e-3)
    assert result["ffail_mhz"] == pytest.approx(clocks[3] / 1e6, rel=1e-3)


def test_divider_every_run_divides(tmp_path, raw_writer):
    clocks = [863.84e6, 1123e6]
    write_divider(tmp_path, raw_writer, [(f, {}) for f in clocks])
    result = edges.divider_toggle(edges._numbered(tmp_path, "toggle"))
    assert result["fmax_mhz"] == pytest.approx(1123, rel=1e-3)
    assert "ffail_mhz" not in result


def test_divider_wrong_quadrature_fails():
    # Q ahead of I: the phases would run backwards
    columns = divider_run(863.84e6, q_lag=1.5)
    ok, _, reason = edges.divides(columns["time"], columns["v(ck_p)"],
                                  {name: columns[f"v({name})"] for name in ("i", "ib", "q", "qb")}, VDD)
    assert not ok and "q is" in reason


def test_divider_lowest_run_must_divide(tmp_path, raw_writer):
    write_divider(tmp_path, raw_writer, [(863.84e6, {"swing": 0.5}), (1000e6, {})])
    with pytest.raises(edges.MeasureError, match="lowest run"):
        edges.divider_toggle(edges._numbered(tmp_path, "toggle"))


def test_divider_without_runs_fails(tmp_path):
    with pytest.raises(edges.MeasureError, match="no toggle"):
        edges.divider_toggle(edges._numbered(tmp_path, "toggle"))


def test_divider_cut_raw_fails(tmp_path, raw_writer):
    path = raw_writer(tmp_path / "toggle_0.raw", divider_run(863.84e6))
    path.write_bytes(path.read_bytes()[:-4000])
    with pytest.raises(Exception):
        edges.divider_toggle(edges._numbered(tmp_path, "toggle"))


def phase_raw(tmp_path, raw_writer, delays, end_delay=80e-12, name="phase_delay.raw"):
    """Ideal quadrature sources and four phases that rise a given delay after their starting input falls."""
    period = 1 / LO
    time = fine_grid(40e-9)
    sources = {
        "i": square(time, period, 0.0, 60e-12),
        "ib": square(time, period, period / 2, 60e-12),
        "q": square(time, period, period / 4, 60e-12),
        "qb": square(time, period, 3 * period / 4, 60e-12),
    }
    columns = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    columns.update({f"v({name}_open)": wave for name, wave in sources.items()})
    # phase k is high from (its start + delay) to (its end + end delay), a quarter period apart
    for k, delay in enumerate(delays):
        start = k * period / 4 + delay
        stop = (k + 1) * period / 4 + end_delay
        phase = np.mod(time - start + period / 8, period) - period / 8
        width = stop - start
        level = np.clip(np.minimum(phase / 40e-12 + 0.5, (width - phase) / 30e-12 + 0.5), 0, 1)
        columns[f"v(p{k})"] = VDD * level
    return raw_writer(tmp_path / name, columns)


def test_phase_skew(tmp_path, raw_writer):
    from quadmix.raw import read
    raw = read(phase_raw(tmp_path, raw_writer, [128e-12, 129.5e-12, 128e-12, 127.2e-12]))
    result = edges.phase_delays(raw, (10e-9, 40e-9), {n: f"v({n}_open)" for n in ("i", "ib", "q", "qb")})
    assert result["skew_ps"] == pytest.approx(2.3, abs=0.05)
    assert result["p1_rise_delay_ps"] == pytest.approx(129.5, abs=0.05)
    assert result["end_skew_ps"] == pytest.approx(0.0, abs=0.05)


def test_phase_missing_vector_fails(tmp_path, raw_writer):
    from quadmix.raw import RawError, read
    path = phase_raw(tmp_path, raw_writer, [128e-12] * 4)
    raw = read(path)
    with pytest.raises(RawError):
        edges.phase_delays(raw, (10e-9, 40e-9), {"i": "v(i_missing)"})


def test_transitions_of_a_known_edge():
    time = fine_grid(20e-9, step=1e-12)
    period = 1 / LO
    # linear edges of 100 ps rise and 60 ps fall, 0% to 100%
    phase = np.mod(time, period)
    wave = np.clip(np.minimum(phase / 100e-12, (period / 2 - phase) / 60e-12 + 1), 0, 1) * VDD
    rise, fall = edges.transitions(time[time > 3e-9], wave[time > 3e-9], VDD)
    assert rise == pytest.approx(60e-12, rel=0.02)
    assert fall == pytest.approx(36e-12, rel=0.02)


def test_command_line_phase_delay(tmp_path, raw_writer, capsys):
    phase_raw(tmp_path, raw_writer, [120e-12, 121e-12, 120e-12, 120e-12])
    assert edges.main(["phase_delay", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "skew_ps = 1" in out


def test_command_line_missing_raw(tmp_path, capsys):
    assert edges.main(["driver_edge", "--dir", str(tmp_path)]) == 1
    assert "quadmix.edges driver_edge" in capsys.readouterr().err


def ring_run(clock, order=edges.RING, stuck=None, tail=80, first=0.3):
    """divider4 outputs at a quarter of the clock, rising half a clock period apart in the given order, the first
    one first periods after a clock edge."""
    period = 1 / clock
    time = fine_grid(tail * period)
    columns = {"time": time, "v(ck_p)": square(time, period, 0.0, 50e-12)}
    for k, name in enumerate(order):
        columns[f"v({name})"] = square(time, 4 * period, (first + 0.5 * k) * period, 60e-12)
    if stuck:
        columns[f"v({stuck})"] = np.zeros_like(time)
    return columns


def ring_divides(columns):
    return edges.ring_divides(columns["time"], columns["v(ck_p)"],
                              {name: columns[f"v({name})"] for name in edges.RING}, VDD)


def test_ring_reads_its_clock_and_spacing(tmp_path, raw_writer):
    clocks = [4 * LO * (1 + 0.1 * k) for k in range(4)]
    for k, clock in enumerate(clocks):
        raw_writer(tmp_path / f"toggle_{k}.raw", ring_run(clock))
    result = edges.divider4_toggle(edges._numbered(tmp_path, "toggle"))
    assert result["fmax_mhz"] == pytest.approx(clocks[-1] / 1e6, rel=1e-3)
    assert "ffail_mhz" not in result
    assert result["spacing_ps"] == pytest.approx(0.5e12 / clocks[0], rel=1e-3)
    assert result["spacing_spread_ps"] < 1
    assert result["duty_min"] == pytest.approx(0.5, abs=0.01)


def test_ring_stuck_output_fails(tmp_path, raw_writer):
    clocks = [4 * LO * (1 + 0.1 * k) for k in range(3)]
    runs = [ring_run(clocks[0]), ring_run(clocks[1], stuck="s2b"), ring_run(clocks[2])]
    for k, columns in enumerate(runs):
        raw_writer(tmp_path / f"toggle_{k}.raw", columns)
    result = edges.divider4_toggle(edges._numbered(tmp_path, "toggle"))
    assert result["fmax_mhz"] == pytest.approx(clocks[0] / 1e6, rel=1e-3)
    assert result["ffail_mhz"] == pytest.approx(clocks[1] / 1e6, rel=1e-3)
    ok, _, reason, _ = ring_divides(ring_run(clocks[1], stuck="s2b"))
    assert not ok and "s2b" in reason


def test_ring_rise_on_the_window_edge():
    # every output rises with a clock edge, and the one that rises with the edge opening the window may be missed
    ok, _, reason, _ = ring_divides(ring_run(4 * LO, first=0.0))
    assert ok, reason


def test_ring_wrong_order_fails():
    # S1 and S2 swapped: the eight phases would not follow each other
    order = ("s0", "s2", "s1", "s3", "s0b", "s2b", "s1b", "s3b")
    ok, _, reason, _ = ring_divides(ring_run(4 * LO, order=order))
    assert not ok and "clock periods after" in reason


def test_ring_late_latches_fail():
    # every latch a whole clock period late, as a latch too slow for its half period: a divide by eight
    period = 1 / (4 * LO)
    time = fine_grid(80 * period)
    columns = {"time": time, "v(ck_p)": square(time, period, 0.0, 50e-12)}
    for k, name in enumerate(edges.RING):
        columns[f"v({name})"] = square(time, 8 * period, (0.3 + k) * period, 60e-12)
    ok, _, reason, _ = ring_divides(columns)
    assert not ok and "rises 8 times" in reason


def test_ring_missing_raw_fails(tmp_path, capsys):
    with pytest.raises(edges.MeasureError, match="no toggle"):
        edges.divider4_toggle(edges._numbered(tmp_path, "toggle"))
    assert edges.main(["divider4_toggle", "--dir", str(tmp_path)]) == 1
    assert "quadmix.edges divider4_toggle: no toggle" in capsys.readouterr().err


def test_ring_lowest_run_must_divide(tmp_path, raw_writer):
    raw_writer(tmp_path / "toggle_0.raw", ring_run(4 * LO, stuck="s0"))
    raw_writer(tmp_path / "toggle_1.raw", ring_run(4.4 * LO))
    with pytest.raises(edges.MeasureError, match="lowest run"):
        edges.divider4_toggle(edges._numbered(tmp_path, "toggle"))
