"""Edge timing of the LO chain's cells, each on its own bench.

    python3 -m quadmix.edges divider_toggle    highest clock at which the divider still divides
    python3 -m quadmix.edges divider4_toggle   highest clock at which divider4 still divides by four
    python3 -m quadmix.edges phase_delay       delay of each phase from its starting input
    python3 -m quadmix.edges driver_edge       output edges of lo_driver into the last inverter

Each reads its raw files from $SIGNOFF_DIR (or --dir) and prints "name = number".
"""
import argparse
import glob
import math
import os
import re
import sys

import numpy as np

from .cli import emit
from .raw import read
from .spectrum import MeasureError, crossings

LO_HZ = 431.92e6
CLOCK_HZ = 2 * LO_HZ
CLOCK4_HZ = 4 * LO_HZ


def _vdd(raw):
    return float(np.max(raw["v(vdd)"])) if "v(vdd)" in raw else None


# ---------------------------------------------------------------- divider

def _last_periods(time, clock, vdd, periods):
    """The clock's period and its last periods: (period, start, keep), keep selecting the time points in them."""
    edges = crossings(time, clock, vdd / 2, True)
    if len(edges) < periods + 2:
        raise MeasureError(f"{len(edges)} clock edges, fewer than the {periods + 2} needed")
    period = float(np.median(np.diff(edges[-periods:])))
    start, stop = edges[-periods - 1], edges[-1]
    return period, start, (time >= start) & (time <= stop)


def divides(time, clock, outputs, vdd, periods=32):
    """Whether I, IB, Q and QB are full-swing square waves at half the clock over its last periods, with Q a
    quarter of their own period behind I and IB, QB their complements. Returns (ok, clock frequency, reason)."""
    period, start, keep = _last_periods(time, clock, vdd, periods)
    t = time[keep]
    waves = {name: x[keep] for name, x in outputs.items()}

    # full swing in every output period
    for name, x in waves.items():
        for k in range(periods // 2):
            part = (t >= start + 2 * k * period) & (t < start + 2 * (k + 1) * period)
            if not part.any() or x[part].max() < 0.9 * vdd or x[part].min() > 0.1 * vdd:
                return False, 1 / period, f"{name} does not swing in output period {k}"

    # every output at half the clock
    rises = {name: crossings(t, x, vdd / 2, True) for name, x in waves.items()}
    for name, times in rises.items():
        if len(times) != periods // 2 or np.any(np.abs(np.diff(times) - 2 * period) > 0.1 * period):
            return False, 1 / period, f"{name} rises {len(times)} times in {periods} clock periods"

    # quadrature order: Q half a clock period (a quarter of its own) after I, the complements a clock period
    lags = {"q": ("i", 0.5), "ib": ("i", 1.0), "qb": ("q", 1.0)}
    for name, (reference, clocks) in lags.items():
        lag = np.mod(rises[name][:, None] - rises[reference][None, :], 2 * period).min(axis=1)
        if np.any(np.abs(lag - clocks * period) > 0.25 * period):
            return False, 1 / period, f"{name} is {np.mean(lag) / period:.2f} clock periods after {reference}"
    return True, 1 / period, ""


def divider_toggle(paths):
    """Highest clock of a run from which every run at a lower clock divides too, in MHz."""
    if not paths:
        raise MeasureError("no toggle_*.raw")
    runs = []
    for path in paths:
        raw = read(path)
        vdd = _vdd(raw) or float(np.max(raw["v(ck_p)"]))
        outputs = {name: raw[f"v({name})"] for name in ("i", "ib", "q", "qb")}
        ok, frequency, reason = divides(raw.time, raw["v(ck_p)"], outputs, vdd)
        runs.append((frequency, ok, reason))
    return _highest(runs, CLOCK_HZ)


def _highest(runs, clock):
    runs.sort()
    if runs[0][0] > 1.01 * clock or not runs[0][1]:
        raise MeasureError(f"the lowest run ({runs[0][0] / 1e6:.1f} MHz) is not a dividing run at the LO clock: "
                           f"{runs[0][2]}")
    highest = runs[0][0]
    failed = math.nan
    for frequency, ok, _ in runs:
        if not ok:
            failed = frequency
            break
        highest = frequency
    figures = {"fmax_mhz": highest / 1e6, "runs": float(len(runs))}
    if not math.isnan(failed):
        figures["ffail_mhz"] = failed / 1e6
    return figures


# divider4's outputs in the order of their rising edges, half a clock period apart
RING = ("s0", "s1", "s2", "s3", "s0b", "s1b", "s2b", "s3b")


def ring_divides(time, clock, outputs, vdd, periods=64):
    """Whether the eight outputs of divider4 are full-swing square waves at a quarter of the clock with about 50%
    duty, rising in the order of RING half a clock period apart, over the clock's last periods.
    Returns (ok, clock frequency, reason, timing), timing holding the spacings and duties of a dividing run."""
    period, start, keep = _last_periods(time, clock, vdd, periods)
    t = time[keep]
    waves = {name: outputs[name][keep] for name in RING}
    cycles = periods // 4

    # every output at a quarter of the clock; a rise that falls on the window's first edge may be counted or not
    rises = {name: crossings(t, x, vdd / 2, True) for name, x in waves.items()}
    for name, times in rises.items():
        if not cycles - 1 <= len(times) <= cycles or np.any(np.abs(np.diff(times) - 4 * period) > 0.1 * period):
            return False, 1 / period, f"{name} rises {len(times)} times in {periods} clock periods", {}

    # full swing in every output period
    for name, x in waves.items():
        for k in range(cycles):
            part = (t >= start + 4 * k * period) & (t < start + 4 * (k + 1) * period)
            if not part.any() or x[part].max() < 0.9 * vdd or x[part].min() > 0.1 * vdd:
                return False, 1 / period, f"{name} does not swing in output period {k}", {}

    # high for about half of the period
    duties = {}
    for name, x in waves.items():
        times = rises[name]
        falls = crossings(t, x, vdd / 2, False)
        highs = [falls[falls > rise][0] - rise for rise in times[:-1] if np.any(falls > rise)]
        duties[name] = float(np.mean(highs)) / (4 * period)
        if abs(duties[name] - 0.5) > 0.1:
            return False, 1 / period, f"{name} is high for {duties[name]:.2f} of its period", {}

    # each output rises half a clock period after the one before it in RING
    spacings = []
    for k, name in enumerate(RING):
        after = RING[(k + 1) % len(RING)]
        lag = np.mod(rises[after][:, None] - rises[name][None, :], 4 * period).min(axis=1)
        if np.any(np.abs(lag - 0.5 * period) > 0.25 * period):
            return False, 1 / period, f"{after} is {np.mean(lag) / period:.2f} clock periods after {name}", {}
        spacings.append(float(np.mean(lag)))
    return True, 1 / period, "", {"spacings": spacings, "duties": duties}


def divider4_toggle(paths):
    """Highest clock of a run from which every run at a lower clock divides by four too, in MHz, and the edge
    spacing and duty of the lowest run."""
    if not paths:
        raise MeasureError("no toggle_*.raw")
    runs, timings = [], {}
    for path in paths:
        raw = read(path)
        vdd = _vdd(raw) or float(np.max(raw["v(ck_p)"]))
        outputs = {name: raw[f"v({name})"] for name in RING}
        ok, frequency, reason, timing = ring_divides(raw.time, raw["v(ck_p)"], outputs, vdd)
        runs.append((frequency, ok, reason))
        timings[frequency] = timing
    figures = _highest(runs, CLOCK4_HZ)
    lowest = timings[min(timings)]
    spacings = np.array(lowest["spacings"])
    duties = np.array(list(lowest["duties"].values()))
    figures["spacing_ps"] = float(np.mean(spacings)) * 1e12
    figures["spacing_spread_ps"] = float(np.ptp(spacings)) * 1e12
    figures["duty_min"] = float(duties.min())
    figures["duty_max"] = float(duties.max())
    return figures


def _numbered(folder, stem):
    paths = glob.glob(os.path.join(folder, f"{stem}_*.raw"))
    pattern = re.compile(rf"{stem}_(\d+)\.raw$")
    numbered = sorted((int(pattern.search(p).group(1)), p) for p in paths if pattern.search(p))
    return [p for _, p in numbered]


# ---------------------------------------------------------------- phase generator

# each phase's starting input, which falls to start it, and ending input, which rises to end it
PHASE_INPUTS = [("ib", "q"), ("qb", "ib"), ("i", "qb"), ("q", "i")]


def phase_delays(raw, window, starts=None):
    """Delay of each phase's rise from the fall of its starting input and of its fall from the rise of its ending
    input, both at VDD/2, averaged over the window. starts names the vector of each input (default the input net
    itself, v(ib) ...), so that a bench can time the phases from its ideal sources instead."""
    vdd = _vdd(raw)
    if vdd is None:
        raise MeasureError("no v(vdd)")
    starts = starts or {}
    keep = (raw.time >= window[0]) & (raw.time <= window[1])
    t = raw.time[keep]
    figures = {}
    rise_delays, fall_delays, widths = [], [], []
    for k, (start, end) in enumerate(PHASE_INPUTS):
        phase = raw[f"v(p{k})"][keep]
        start_edges = crossings(t, raw[starts.get(start, f"v({start})")][keep], vdd / 2, False)
        end_edges = crossings(t, raw[starts.get(end, f"v({end})")][keep], vdd / 2, True)
        rises = crossings(t, phase, vdd / 2, True)
        falls = crossings(t, phase, vdd / 2, False)
        rise = _follow(start_edges, rises, f"p{k} rise")
        fall = _follow(end_edges, falls, f"p{k} fall")
        width = _follow(rises, falls, f"p{k} width")
        figures[f"p{k}_rise_delay_ps"] = rise * 1e12
        figures[f"p{k}_fall_delay_ps"] = fall * 1e12
        figures[f"p{k}_width_ps"] = width * 1e12
        rise_delays.append(rise)
        fall_delays.append(fall)
        widths.append(width)
    figures["skew_ps"] = (max(rise_delays) - min(rise_delays)) * 1e12
    figures["end_skew_ps"] = (max(fall_delays) - min(fall_delays)) * 1e12
    figures["width_spread_ps"] = (max(widths) - min(widths)) * 1e12
    return figures


def _follow(causes, effects, what, least=4):
    """Mean time from each cause to the first effect after it, over the causes that have one."""
    delays = []
    for cause in causes:
        later = effects[effects > cause]
        if len(later):
            delays.append(later[0] - cause)
    if len(delays) < least:
        raise MeasureError(f"{what}: {len(delays)} edges in the window, fewer than {least}")
    delays = np.array(delays)
    if np.ptp(delays) > 0.1 * np.mean(delays) + 1e-12:
        raise MeasureError(f"{what}: delays from {delays.min() * 1e12:.1f} ps to {delays.max() * 1e12:.1f} ps, "
                           "not settled")
    return float(np.mean(delays))


# ---------------------------------------------------------------- driver

def transitions(time, x, vdd, low=0.2, high=0.8):
    """Mean rise and fall times of x between low and high of vdd."""
    up_low, up_high = crossings(time, x, low * vdd, True), crossings(time, x, high * vdd, True)
    down_high, down_low = crossings(time, x, high * vdd, False), crossings(time, x, low * vdd, False)
    rise = _follow(up_low, up_high, "rise", least=2)
    fall = _follow(down_high, down_low, "fall", least=2)
    return rise, fall


def driver_edge(raw, window):
    vdd = _vdd(raw)
    if vdd is None:
        raise MeasureError("no v(vdd)")
    keep = (raw.time >= window[0]) & (raw.time <= window[1])
    t = raw.time[keep]
    rise, fall = transitions(t, raw["v(y)"][keep], vdd)
    gate_rise, gate_fall = transitions(t, raw["v(g)"][keep], vdd)
    source = raw["v(a)"][keep]
    output = raw["v(y)"][keep]
    # an odd count of stages: Y falls after A rises
    delay_fall = _follow(crossings(t, source, vdd / 2, True), crossings(t, output, vdd / 2, False), "delay", 2)
    delay_rise = _follow(crossings(t, source, vdd / 2, False), crossings(t, output, vdd / 2, True), "delay", 2)
    return {
        "transition_ps": max(rise, fall) * 1e12,
        "rise_ps": rise * 1e12,
        "fall_ps": fall * 1e12,
        "delay_rise_ps": delay_rise * 1e12,
        "delay_fall_ps": delay_fall * 1e12,
        "gate_rise_ps": gate_rise * 1e12,
        "gate_fall_ps": gate_fall * 1e12,
    }


# ---------------------------------------------------------------- command line

def figures(args):
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("no --dir given and SIGNOFF_DIR is not set")
    if args.bench == "divider_toggle":
        return divider_toggle(_numbered(folder, "toggle"))
    if args.bench == "divider4_toggle":
        return divider4_toggle(_numbered(folder, "toggle"))
    raw = read(os.path.join(folder, f"{args.bench}.raw"))
    if args.bench == "phase_delay":
        sources = {name: f"v({name}_open)" for name in ("i", "ib", "q", "qb")}
        return phase_delays(raw, args.window, sources)
    return driver_edge(raw, args.window)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quadmix.edges", description="Edge timing of an LO cell's bench.")
    parser.add_argument("bench", choices=["divider_toggle", "divider4_toggle", "phase_delay", "driver_edge"])
    parser.add_argument("--dir", help="folder of the raw files (default $SIGNOFF_DIR)")
    parser.add_argument("--window", type=float, nargs=2, default=[10e-9, 40e-9], metavar=("T0", "T1"))
    args = parser.parse_args(argv)
    return emit(f"quadmix.edges {args.bench}", lambda: figures(args))

if __name__ == "__main__":
    sys.exit(main())
