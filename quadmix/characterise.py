"""Characterisation outside CI: sweeps of the mixer's benches with `signoff sim`, recorded with command and commit.

Each sweep point is one `signoff sim` run of benches/characterise.toml in a folder of its own under
build/characterise. Every figure that a run prints goes into the run record, and the figures derived from a
sweep (compression point, desensitisation, duty range and so on) into the summary. A run that fails is
recorded as failed, with its reason, and the summary says which figures it could not give.
"""

import argparse
import csv
import math
import os
import re
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

CONFIG = "benches/characterise.toml"
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
RUNS = "doc/records/characterisation_runs.csv"
SUMMARY = "doc/records/characterisation_summary.csv"
OUT = "build/characterise"
F_LO = 431.92e6
HARMONIC_TONES = {1: F_LO + 2e6, 3: 3 * F_LO + 2e6, 5: 5 * F_LO + 2e6}
NOTE = "# written by `make characterise` (quadmix/characterise.py); do not edit"


class CharacteriseError(RuntimeError):
    pass


@dataclass
class Sweep:
    name: str
    bench: str
    corners: list
    points: list = field(default_factory=lambda: [{}])
    samples: int = 0
    keep: tuple = ()

    def label(self, point):
        return "_".join(f"{key}_{value:g}" for key, value in point.items()) or "nominal"


SWEEPS = [
    Sweep("compression", "tone", ["tt", "slow_cold", "fast_hot"],
          [{"pin_dbm": level} for level in (-40, -30, -24, -20, -17, -14, -11, -8)],
          keep=("gain_db", "irr_db", "zin_re_ohm", "zin_im_ohm", "return_loss_db")),
    Sweep("blocker", "blocker", ["tt"],
          [{"fblk": offset, "pblk_dbm": level} for offset in (20e6, 80e6) for level in (-30, -20, -15, -10, -6, -3, 0, 3, 6)],
          keep=("gain_db", "blocker_dbm", "blocker_gain_db")),
    Sweep("iip2", "iip2", ["tt"], samples=20,
          keep=("pin_dbm", "im2_i_dbc", "im2_q_dbc", "iip2_dbm", "offset_i_mv", "offset_q_mv")),
    Sweep("psrr", "psrr", ["tt"], samples=20, keep=("psrr1_db", "psrr2_db", "psrr3_db", "psrr4_db", "psrr5_db", "psrr_min_db")),
    Sweep("duty", "tone", ["tt", "slow_cold", "fast_hot"],
          [{"duty": duty} for duty in (0.47, 0.48, 0.49, 0.495, 0.5, 0.505, 0.51, 0.52, 0.53)],
          keep=("gain_db", "irr_db", "phase0_width_ps", "phase1_width_ps", "phase2_width_ps", "phase3_width_ps")),
    Sweep("harmonic", "tone", CORNERS, [{"frf": frequency} for frequency in HARMONIC_TONES.values()],
          keep=("gain_db", "if_mhz", "irr_db")),
    Sweep("multitone", "response", CORNERS, [{"pin_dbm": level} for level in (-40, -50)],
          keep=("f3db_mhz", "f3db_fit_mhz", "gain1_db", "gain2_db")),
    Sweep("noise", "noise", CORNERS, keep=None),
]


# ---------------------------------------------------------------- running

def commit():
    """HEAD's short hash, marked when tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        raise CharacteriseError(f"git rev-parse failed: {head.stderr.strip()}")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    return head.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")


def command(sweep, corner, point, samples, folder, cores):
    words = ["signoff", "sim", CONFIG, sweep.bench, "--corner", corner, "--samples", str(samples),
             "-j", str(cores), "--out", folder]
    for key, value in point.items():
        words += ["--at", f"{key}={value:g}"]
    return words


def printed(path):
    """The 'name = number' lines of a post or command log."""
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^(\w+) = (\S+)\s*$", line)
            if match:
                try:
                    values[match[1]] = float(match[2])
                except ValueError:
                    raise CharacteriseError(f"{path}: unreadable value in {line.strip()!r}") from None
    return values


def readings(folder, bench):
    """Figures of every run in a sim's folder, by sample (0 for the nominal run)."""
    spec = os.path.join(folder, "spec", bench)
    if not os.path.isdir(spec):
        raise CharacteriseError(f"no runs in {spec}")
    found = {}
    for run in sorted(os.listdir(spec)):
        match = re.search(r"_sample_(\d+)$", run)
        sample = int(match[1]) if match else 0
        log = next((os.path.join(spec, run, name) for name in ("post.log", "command.log")
                    if os.path.isfile(os.path.join(spec, run, name))), None)
        if log is None:
            raise CharacteriseError(f"{os.path.join(spec, run)} has no post or command log")
        values = printed(log)
        if not values:
            raise CharacteriseError(f"{log} holds no figures")
        found[sample] = values
    return found


def run_point(sweep, corner, point, samples, revision, cores):
    """One signoff sim: the identical-path run of a point (samples 0), or its mismatch samples alone."""
    folder = os.path.join(OUT, sweep.name, f"{corner}_{sweep.label(point)}" + "_samples" * bool(samples))
    words = command(sweep, corner, point, samples, folder, cores)
    done = subprocess.run(words, capture_output=True, text=True)
    line = shlex.join(words)
    base = {"sweep": sweep.name, "corner": corner, "point": sweep.label(point), "command": line, "commit": revision}
    try:
        # exit 1 is also a row missed at a corner that the sweep forces (power at fast_hot), so the runs' own
        # figures decide: every run must have printed them
        if done.returncode not in (0, 1):
            raise CharacteriseError(f"exit {done.returncode}: {(done.stderr or done.stdout).strip()[-300:]}")
        found = readings(folder, sweep.bench)
        expected = list(range(1, samples + 1)) if samples else [0]
        if sorted(found) != expected:
            raise CharacteriseError(f"runs of samples {sorted(found)}, expected {expected}")
    except CharacteriseError as error:
        print(f"{sweep.name} {corner} {sweep.label(point)}: failed: {error}", file=sys.stderr)
        return [dict(base, sample="", figure="failed", value="", status=str(error).replace("\n", " "))]
    rows = []
    for sample, values in sorted(found.items()):
        for name, value in values.items():
            if sweep.keep is None or name in sweep.keep:
                rows.append(dict(base, sample=sample, figure=name, value=f"{value:.6g}", status="ok"))
    print(f"{sweep.name} {corner} {sweep.label(point)}: {len(found)} run(s)")
    return rows


# ---------------------------------------------------------------- summary

def crossing(x, y, level):
    """The first x at which y, read from the start, falls through level; None where it never does."""
    for k in range(1, len(x)):
        if y[k - 1] >= level > y[k]:
            return x[k - 1] + (x[k] - x[k - 1]) * (y[k - 1] - level) / (y[k - 1] - y[k])
    return None


def span(x, y, level):
    """The range of x around the peak of y over which y stays at or above level, by interpolation."""
    order = np.argsort(x)
    x, y = np.asarray(x, dtype=float)[order], np.asarray(y, dtype=float)[order]
    peak = int(np.argmax(y))
    if y[peak] < level:
        return None, None
    high = crossing(x[peak:], y[peak:], level)
    low = crossing(x[peak::-1], y[peak::-1], level)
    return low, high


def table(rows):
    """{(sweep, corner, point, sample): {figure: value}} of the runs that gave figures."""
    out = {}
    for row in rows:
        if row["status"] == "ok":
            out.setdefault((row["sweep"], row["corner"], row["point"], int(row["sample"])), {})[row["figure"]] = float(row["value"])
    return out


def summarise(rows):
    """Derived figures: (sweep, corner, figure, value, unit, note)."""
    runs = table(rows)
    failed = {(row["sweep"], row["corner"]) for row in rows if row["status"] != "ok"}
    out = []

    def add(sweep, corner, figure, value, unit, note=""):
        if (sweep, corner) in failed:
            note = (note + "; " if note else "") + "a run of this sweep failed, see the run record"
        out.append((sweep, corner, figure, "" if value is None else f"{value:.4g}", unit, note))

    for corner in _corners(runs, "compression"):
        levels, gains = series(runs, "compression", corner, "pin_dbm", "gain_db")
        if levels:
            add("compression", corner, "small_signal_gain_db", gains[0], "dB", f"at {levels[0]:g} dBm")
            point = crossing(levels, list(np.array(gains) - gains[0] + 1), 0.0)
            add("compression", corner, "input_p1db_dbm", point, "dBm",
                "" if point is not None else f"under 1 dB of compression up to {levels[-1]:g} dBm")

    for offset in ("20", "80"):
        levels, gains = series(runs, "blocker", "tt", "pblk_dbm", "gain_db", {"fblk": float(offset) * 1e6})
        if levels:
            point = crossing(levels, list(np.array(gains) - gains[0] + 1), 0.0)
            add("blocker", "tt", f"desense_1db_{offset}mhz_dbm", point, "dBm",
                f"blocker at LO + {offset} MHz, wanted tone at LO + 2 MHz, -40 dBm" if point is not None else
                f"under 1 dB of desensitisation up to {levels[-1]:g} dBm")

    for sweep, figures in (("iip2", ("iip2_dbm",)), ("psrr", ("psrr1_db", "psrr2_db", "psrr3_db", "psrr4_db", "psrr5_db"))):
        samples = {sample: v for (s, c, label, sample), v in runs.items() if s == sweep and sample > 0}
        nominal = next((v for (s, c, label, sample), v in runs.items() if s == sweep and sample == 0), None)
        for figure in figures:
            values = [v[figure] for v in samples.values() if figure in v]
            if values:
                worst = min(samples, key=lambda k: samples[k].get(figure, math.inf))
                add(sweep, "tt", f"worst_{figure}", min(values), _unit(figure), f"worst of {len(values)} samples (sample {worst})")
                add(sweep, "tt", f"median_{figure}", float(np.median(values)), _unit(figure), f"median of {len(values)} samples")
            if nominal and figure in nominal:
                add(sweep, "tt", f"nominal_{figure}", nominal[figure], _unit(figure), "identical paths, the method's floor")
        if sweep == "iip2":
            for output in ("i", "q"):
                values = [abs(v[f"offset_{output}_mv"]) for v in samples.values() if f"offset_{output}_mv" in v]
                if values:
                    add(sweep, "tt", f"worst_offset_{output}_mv", max(values), "mV", f"largest magnitude of {len(values)} samples")

    for corner in _corners(runs, "duty"):
        duties, rejections = series(runs, "duty", corner, "duty", "irr_db")
        for limit in (30, 40):
            low, high = span(duties, rejections, limit)
            add("duty", corner, f"duty_min_{limit}db_pct", None if low is None else low * 100, "%",
                "" if low is not None else f"image rejection at least {limit} dB down to {min(duties) * 100:g}%")
            add("duty", corner, f"duty_max_{limit}db_pct", None if high is None else high * 100, "%",
                "" if high is not None else f"image rejection at least {limit} dB up to {max(duties) * 100:g}%")

    for corner in _corners(runs, "harmonic"):
        frequencies, gains = series(runs, "harmonic", corner, "frf", "gain_db")
        by_order = {n: g for f, g in zip(frequencies, gains) for n, tone in HARMONIC_TONES.items() if abs(f - tone) < 1}
        if 1 in by_order:
            for n in (3, 5):
                if n in by_order:
                    add("harmonic", corner, f"harmonic{n}_gain_db", by_order[n], "dB", f"tone at {n}xLO + 2 MHz, on differential I")
                    add("harmonic", corner, f"harmonic{n}_rejection_db", by_order[1] - by_order[n], "dB",
                        "gain at LO + 2 MHz over the gain at the harmonic")

    for corner in _corners(runs, "multitone"):
        levels, bandwidths = series(runs, "multitone", corner, "pin_dbm", "f3db_mhz")
        if len(levels) == 2:
            add("multitone", corner, "f3db_change_mhz", bandwidths[1] - bandwidths[0], "MHz",
                f"bandwidth at {levels[1]:g} dBm a tone less at {levels[0]:g} dBm")

    for corner in _corners(runs, "noise"):
        values = runs.get(("noise", corner, "nominal", 0), {})
        for figure in ("buf_i_flicker_corner_khz", "buf_q_flicker_corner_khz"):
            if figure in values:
                add("noise", corner, figure, values[figure], "kHz", "model estimate from .noise")
        curve = [(values[f"sweep{k}_mhz"], values[f"sweep{k}_nf_db"]) for k in range(1, 100) if f"sweep{k}_nf_db" in values]
        if curve:
            best = min(curve, key=lambda item: item[1])
            add("noise", corner, "nf_min_db", best[1], "dB", f"at {best[0]:.3g} MHz, model estimate from .noise")
            add("noise", corner, "nf_0p1mhz_db", curve[0][1], "dB", "model estimate from .noise")
            add("noise", corner, "nf_10mhz_db", curve[-1][1], "dB", "model estimate from .noise")
    return out


def series(runs, sweep, corner, key, figure, fixed=None):
    """Sorted (point[key], figure) of the identical-path runs of a sweep at one corner whose points hold fixed."""
    points = []
    for (name, where, label, sample), values in runs.items():
        point = point_of(label)
        if (name == sweep and where == corner and sample == 0 and figure in values and key in point
                and all(point.get(k) == v for k, v in (fixed or {}).items())):
            points.append((point[key], values[figure]))
    points.sort()
    return [a for a, _ in points], [b for _, b in points]


def point_of(label):
    """The point of a sweep back from its label, {} for the nominal one."""
    if label == "nominal":
        return {}
    words = label.split("_")
    point, key = {}, []
    for word in words:
        try:
            value = float(word)
        except ValueError:
            key.append(word)
            continue
        point["_".join(key)] = value
        key = []
    return point


def _corners(runs, sweep):
    return [corner for corner in CORNERS if any(s == sweep and c == corner for s, c, _, _ in runs)]


def _unit(figure):
    return "dBm" if figure.endswith("_dbm") else "dB" if figure.endswith("_db") else "mV"


# ---------------------------------------------------------------- records

FIELDS = ["sweep", "corner", "point", "sample", "figure", "value", "status", "command", "commit"]


def write_csv(path, fields, rows):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(NOTE + "\n")
        writer = csv.DictWriter(handle, fieldnames=fields, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def read_csv(path):
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return list(csv.DictReader(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quadmix.characterise", description=__doc__.splitlines()[0])
    parser.add_argument("sweeps", nargs="*", help=f"sweeps to run (default all: {', '.join(s.name for s in SWEEPS)})")
    parser.add_argument("-j", "--jobs", type=int, default=6, help="signoff sim runs at once, one core each")
    parser.add_argument("--summary-only", action="store_true", help="summarise the recorded runs again, run nothing")
    args = parser.parse_args(argv)
    unknown = set(args.sweeps) - {s.name for s in SWEEPS}
    if unknown:
        parser.error(f"unknown sweep: {', '.join(sorted(unknown))}")

    if args.summary_only:
        rows = read_csv(RUNS)
    else:
        chosen = [s for s in SWEEPS if not args.sweeps or s.name in args.sweeps]
        revision = commit()
        # the mismatch samples of a sweep run alone on every core, the other points one core each side by side
        fresh = []
        for sweep in [s for s in chosen if s.samples]:
            for corner in sweep.corners:
                for point in sweep.points:
                    fresh += run_point(sweep, corner, point, sweep.samples, revision, args.jobs)
        jobs = [(sweep, corner, point) for sweep in chosen for corner in sweep.corners for point in sweep.points]
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            futures = [pool.submit(run_point, sweep, corner, point, 0, revision, 1) for sweep, corner, point in jobs]
            fresh += [row for future in futures for row in future.result()]
        kept = []
        if args.sweeps and os.path.exists(RUNS):
            kept = [row for row in read_csv(RUNS) if row["sweep"] not in args.sweeps]
        rows = kept + fresh
        write_csv(RUNS, FIELDS, rows)

    summary = [dict(zip(("sweep", "corner", "figure", "value", "unit", "note"), item)) for item in summarise(rows)]
    commits = sorted({row["commit"] for row in rows})
    for row in summary:
        row["commit"] = " ".join(sorted({r["commit"] for r in rows if r["sweep"] == row["sweep"]}))
    write_csv(SUMMARY, ["sweep", "corner", "figure", "value", "unit", "note", "commit"], summary)
    for row in summary:
        print(f"{row['sweep']} {row['corner']} {row['figure']} = {row['value']} {row['unit']} {row['note']}".rstrip())
    failures = [row for row in rows if row["status"] != "ok"]
    print(f"{len(rows) - len(failures)} figures recorded from commit {', '.join(commits)}; {len(failures)} failed runs")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
