"""The model bench's readings: printed values, switch sweeps, gate windows, decks and the worst output."""

import re

import numpy as np
import pytest

from conftest import ROOT
from quadmix import model, modelbench
from quadmix.modelbench import BenchError
from quadmix.raw import Raw

FS = modelbench.F_LO
T = 1 / FS
VDD = 1.8


def test_printed_reads_each_value_once():
    log = "noise\nesw = 4.5e-10\ngain = 9.86e-01\n"
    assert modelbench.printed(log, ["esw", "gain"], "deck") == {"esw": 4.5e-10, "gain": 0.986}


@pytest.mark.parametrize("log", ["esw = 4.5e-10\n", "esw = 4.5e-10\ngain = abc\n",
                                 "esw = 1\ngain = 1\ngain = 2\n", "esw = 1\ngain = nan\n", ""])
def test_printed_fails_on_a_missing_garbled_or_repeated_value(log):
    with pytest.raises(BenchError):
        modelbench.printed(log, ["esw", "gain"], "deck")


def sweep_raw(conductance_on=1 / 16.0, off=1e-9, broken=None):
    """A switch sweep: gate from VDD down to 0, conductance linear in overdrive above 0.5 V."""
    gate = np.linspace(VDD, 0, 201)
    g = np.where(gate > 0.5, (gate - 0.5) / (VDD - 0.5) * conductance_on, 0) + off
    names, columns = ["v-sweep"], [gate]
    for k in range(4):
        names += [f"v(xcore.g{k})", f"i(vb{k})"]
        current = -g * modelbench.V_DS
        if broken == k:
            current = -np.full_like(g, conductance_on) * modelbench.V_DS
        columns += [gate, current]
    return Raw("sweep", "DC transfer characteristic", names, np.column_stack(columns))


def test_switch_sweep_gives_on_resistance():
    curves = modelbench.switch_sweep(sweep_raw(), VDD)
    for gate, conductance in curves:
        assert np.all(np.diff(gate) > 0)
        assert 1 / conductance[-1] == pytest.approx(16.0, rel=1e-6)


def test_switch_that_never_turns_off_fails():
    with pytest.raises(BenchError):
        modelbench.switch_sweep(sweep_raw(broken=2), VDD)


def gate_raw(widths, skews=(0, 0, 0, 0), edge=50e-12, periods=6, last_width=None):
    """Four gate pulses at k*T/4 plus a skew, with linear edges, for the last `periods` LO periods."""
    time = np.linspace(0, periods * T, periods * 4000 + 1)
    names, columns = ["time"], [time]
    for k in range(4):
        v = np.zeros_like(time)
        for p in range(periods):
            width = widths[k] if (last_width is None or p < periods - 1) else last_width
            start = p * T + k * T / 4 + skews[k]
            ramp_up = np.clip((time - start) / edge, 0, 1)
            ramp_down = np.clip((time - (start + width * T)) / edge, 0, 1)
            v += VDD * (ramp_up - ramp_down)
        names.append(f"v(xdut.xcore.g{k})")
        columns.append(v)
    return Raw("lo", "Transient Analysis", names, np.column_stack(columns))


def step_curves():
    """A switch that is fully on above VDD/2 and off below, 16 ohm."""
    gate = np.array([0.0, 0.899, 0.901, VDD])
    g = np.array([0.0, 0.0, 1 / 16.0, 1 / 16.0])
    return [(gate, g)] * 4


def test_windows_of_square_gates():
    # a step switch conducts while the gate is above VDD/2: exactly the width between the half points
    widths = [0.25, 0.24, 0.23, 0.22]
    skews = [0, 2e-12, -3e-12, 5e-12]
    lo = modelbench.windows(gate_raw(widths, skews, edge=10e-12), step_curves(), FS)
    for k in range(4):
        assert lo[k]["duty"] == pytest.approx(widths[k], abs=2e-4)
        assert lo[k]["rise"] == pytest.approx(8e-12, rel=0.02)
        assert lo[k]["fall"] == pytest.approx(8e-12, rel=0.02)
    centres = [lo[k]["centre"] - lo[k]["duty"] * T / 2 for k in range(4)]
    for k in range(1, 4):
        offset = (centres[k] - centres[0] - k * T / 4 + T / 2) % T - T / 2
        assert offset == pytest.approx(skews[k], abs=0.05e-12)


def test_duty_counts_the_edges_by_conductance(monkeypatch):
    # conductance linear in gate voltage above 0.5 V, 100 ps full-swing edges: with no source
    # resistance the duty is the time above half the on conductance (1.15 V), 13.9 ps inside each
    # half point, so 0.25 - 2*13.9 ps/T = 0.2380
    curves = modelbench.switch_sweep(sweep_raw(), VDD)
    monkeypatch.setattr(modelbench, "R_S", 0.0)
    bare = modelbench.windows(gate_raw([0.25] * 4, edge=100e-12), curves, FS)
    assert bare[0]["duty"] == pytest.approx(0.25 - 2 * (0.25 / 1.8) * 100e-12 / T, abs=2e-4)
    # the source resistance in series makes a half-on switch count for more than half
    monkeypatch.setattr(modelbench, "R_S", 50.0)
    loaded = modelbench.windows(gate_raw([0.25] * 4, edge=100e-12), curves, FS)
    assert loaded[0]["duty"] > bare[0]["duty"] + 0.005


def test_unsettled_gates_fail():
    with pytest.raises(BenchError, match="settled"):
        modelbench.windows(gate_raw([0.25] * 4, last_width=0.2), step_curves(), FS)


def test_gates_that_do_not_swing_fail():
    raw = gate_raw([0.25] * 4)
    raw.data[:, 1:] *= 0.5
    with pytest.raises(BenchError):
        modelbench.windows(raw, step_curves(), FS)


def contributions(which="i", count=8, total=1e-8):
    lines = [f"onoise_spectrum = {total:.6e}"]
    for k in range(count):
        side, half = "12"[k // 4], "ab"[(k // 2) % 2]
        for part in ("rbody", "rhead"):
            lines.append(f"onoise_r.xbuf{which}.xrl{side}{half}[{k % 2}].{part} = 2.000000e-09")
            lines.append(f"onoise_r.xbuf{which}.xrl{side}{half}[{k % 2}].{part}_thermal = 2.000000e-09")
    lines.append(f"onoise_r.xbuf{which}.xrs1[0].rbody = 9.000000e-09")
    return "\n".join(lines)


def test_load_noise_share_sums_powers():
    assert modelbench.load_noise_share(contributions(), "i", 1e-8) == pytest.approx(16 * 4e-18 / 1e-16)


def test_load_noise_share_fails_without_the_loads():
    with pytest.raises(BenchError):
        modelbench.load_noise_share(contributions(count=6), "i", 1e-8)
    with pytest.raises(BenchError):
        modelbench.load_noise_share(contributions(which="q"), "i", 1e-8)


def top_level_order():
    text = (ROOT / "spice" / "mixer.spice").read_text()
    body = text[text.index(".subckt mixer"):text.index(".ends mixer")]
    return [line.split()[-1] for line in body.splitlines() if line.lower().startswith("x")]


def test_every_deck_draws_its_cells_in_the_top_levels_order():
    ctx = {"header": "h.spice", "netlist": "n.spice", "root": str(ROOT), "vdd": 1.8}
    decks = [modelbench.switch_deck(ctx), modelbench.cap_deck(ctx), modelbench.buffer_deck(ctx, "i"),
             modelbench.buffer_deck(ctx, "q")] + [modelbench.switch_noise_deck(ctx, k) for k in range(4)]
    order = top_level_order()
    assert order[:2] == ["divider", "phase_gen"] and order[-1] == "if_buffer"
    for deck in decks:
        cells = [line.split()[-1] for line in deck.splitlines() if re.match(r"x\w+ ", line)]
        assert cells == order


def test_lo_deck_runs_the_top_level_in_the_benches_harness():
    deck = modelbench.lo_deck({"header": "h", "netlist": "n", "root": str(ROOT)})
    assert "spice/mixer.spice" in deck and "benches/harness.spice" in deck


@pytest.mark.parametrize("noisy", ["I", "Q"])
def test_worst_output_is_the_noisier_in_either_order(noisy):
    mixer = model.ideal(FS, 50.0, 16.0, 70e-12, v_b2=(2.8e-9) ** 2, gain=3.4)
    loud = model.Buffer(3.4, (3.5e-9) ** 2)
    if noisy == "I":
        mixer.buf_i = loud
    else:
        mixer.buf_q = loud
    worst, nf = modelbench.worst_noise_figure(mixer, 2e6)
    assert worst == noisy
    assert nf[noisy] > nf["I" if noisy == "Q" else "Q"] + 0.3


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert modelbench.main([]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_bench_with_a_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert modelbench.main([]) == 1
    assert "missing" in capsys.readouterr().err


def test_flicker_corner_of_white_and_flicker_noise():
    frequency = np.logspace(5, 7, 21)
    density = 8e-18 * (1 + 240e3 / frequency)
    assert modelbench.flicker_corner(frequency, density, "deck") == pytest.approx(240e3, rel=1e-6)
    doubled = 8e-18 * (1 + 480e3 / frequency)
    assert modelbench.flicker_corner(frequency, doubled, "deck") == pytest.approx(480e3, rel=1e-6)


def test_flicker_corner_needs_both_parts():
    frequency = np.logspace(5, 7, 21)
    with pytest.raises(BenchError):
        modelbench.flicker_corner(frequency, np.full_like(frequency, 8e-18), "deck")
