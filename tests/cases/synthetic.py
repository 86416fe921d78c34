"""Synthetic raw files of the project's own test cases, written into each test's temporary folder.

The cases are built from the plan's sampling phases and known figures, never from a simulator run.
"""
from pathlib import Path

import numpy as np

LO = 431.92e6
RF = 433.92e6
LO_PERIOD = 1 / LO


def write_raw(path, columns, binary=True, flags="real"):
    """Write columns (time first) in ngspice's raw layout."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = ["Title: quadmix test case", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    for k, name in enumerate(names):
        kind = "time" if k == 0 else "current" if name.startswith("i(") or name.endswith("#branch") else "voltage"
        lines.append(f"\t{k}\t{name}\t{kind}")
    if binary:
        blob = ("\n".join(lines) + "\nBinary:\n").encode() + data.astype("<f8").tobytes()
    else:
        rows = [f" {k}\t{row[0]:.15e}\n" + "".join(f"\t{value:.15e}\n" for value in row[1:]) + "\n"
                for k, row in enumerate(data)]
        blob = ("\n".join(lines) + "\nValues:\n" + "".join(rows)).encode()
    Path(path).write_bytes(blob)
    return Path(path)


def time_grid(end=1.6e-6, seed=7, extra=()):
    """Uneven steps of 15 ps to 60 ps, as a simulator might take them."""
    steps = np.random.default_rng(seed).uniform(15e-12, 60e-12, int(end / 15e-12) + 1)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < end]
    return np.unique(np.concatenate((time, [end], np.asarray(extra, dtype=float))))


def mixer_tone(time, gain, amplitude=6.32e-3, rf=RF, swap=False, gain_error=0.0, phase_error_deg=0.0):
    """Source, outputs and supply of an ideal four-path mixer sampling at 45 deg + k 90 deg."""
    intermediate = 2 * np.pi * (rf - LO) * time
    ripple = 0.2 * 0.9 * amplitude

    def capacitor(k, shift_deg=0.0):
        sample = 0.9 * amplitude * np.cos(intermediate + np.radians(45 + 90 * k + shift_deg))
        return 0.35 + sample + ripple * np.cos(2 * np.pi * LO * time - np.radians(90 * k))

    in_phase = gain * (capacitor(0) - capacitor(2))
    first, third = capacitor(1, phase_error_deg), capacitor(3, phase_error_deg)
    if swap:
        first, third = third, first
    quadrature = (1 + gain_error) * gain * (third - first)
    supply_wave = np.cos(2 * np.pi * 5e6 * time)
    return {
        "time": time,
        "v(src)": amplitude * np.cos(2 * np.pi * rf * time + 0.3),
        "v(ip)": 0.4 + in_phase / 2, "v(in)": 0.4 - in_phase / 2,
        "v(qp)": 0.4 + quadrature / 2, "v(qn)": 0.4 - quadrature / 2,
        "v(vdd)": 1.8 + 0.01 * supply_wave,
        "i(vsup)": -(2.5e-3 + 0.4e-3 * supply_wave),
    }


# the eight-path tone bench: LO harmonic and IF offset of each tone
EIGHT_PATH_TONES = [(1, 2e6), (1, 4e6), (3, 3e6), (5, 1e6)]


def eight_path_tone(time, gain, amplitude=6.32e-3, pole=5.5e6, weights=(5, 7, 5), mirror_q=False, residues=()):
    """Source, outputs and supply of an ideal eight-path mixer. Capacitor k holds each tone at n LO + f, through its
    12.5% window (sinc(n pi/8)) and a single baseband pole, with a phase step of n 45 deg from path to path, and an
    LO ripple. The combiners weight the differences B_k - B_(k+4) as the top level does, and residues, (signed IF,
    amplitude) pairs, are added to I + jQ behind them."""
    capacitors = [np.full_like(time, 0.02) for _ in range(8)]
    source = np.zeros_like(time)
    for index, (harmonic, offset) in enumerate(EIGHT_PATH_TONES):
        start = 0.3 + 0.7 * index
        source += amplitude * np.cos(2 * np.pi * (harmonic * LO + offset) * time + start)
        held = amplitude * np.sinc(harmonic / 8) / np.hypot(1, offset / pole)
        lag = np.arctan(offset / pole)
        for k in range(8):
            capacitors[k] += held * np.cos(2 * np.pi * offset * time + start - lag + harmonic * k * np.pi / 4)

    # each capacitor's LO ripple, sized so that the combiner outputs carry about the ripple of the tt run
    for k in range(8):
        capacitors[k] += 0.02 * amplitude * np.cos(2 * np.pi * LO * time - k * np.pi / 4)

    def difference(k):
        return capacitors[k % 8] - capacitors[(k + 4) % 8]

    outer, middle, _ = weights
    in_phase = gain * (outer * difference(7) + middle * difference(0) + weights[2] * difference(1))
    quadrature = gain * (outer * difference(5) + middle * difference(6) + weights[2] * difference(7))
    if mirror_q:
        quadrature = -quadrature
    for frequency, size in residues:
        angle = 2 * np.pi * frequency * time + 1.1
        in_phase = in_phase + size * np.cos(angle)
        quadrature = quadrature + size * np.sin(angle)
    return {
        "time": time,
        "v(src)": source,
        "v(ip)": 0.4 + in_phase / 2, "v(in)": 0.4 - in_phase / 2,
        "v(qp)": 0.4 + quadrature / 2, "v(qn)": 0.4 - quadrature / 2,
        "v(vdd)": np.full_like(time, 1.8),
        "i(vsup)": np.full_like(time, -3.5e-3),
    }
