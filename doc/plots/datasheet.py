"""Datasheet tables and curves from the last signoff run and the recorded characterisation.

Writes doc/datasheet.md from doc/datasheet.template.md and the datasheet_*.png plots in doc/plots. The signoff
figures are read from the run folders of `signoff run signoff/mixer.toml` (build/signoff/mixer/spec), the core's size
from the abstract that `make layout` writes, and the characterisation from doc/records. Every placeholder of the
template must be filled, and every figure that a table needs must be found, or nothing is written.
"""
import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from quadmix.characterise import CharacteriseError, point_of, printed, read_csv  # noqa: E402
from quadmix.raw import read  # noqa: E402
from quadmix.spectrum import amplitude, clip  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
F_LO = 431.92e6
ETSI_BELOW_1GHZ = -57.0
ETSI_ABOVE_1GHZ = -47.0
PLOTS = ROOT / "doc/plots"
STYLE = {"tt": "k-o", "slow_cold": "b-s", "slow_hot": "m-^", "fast_cold": "c-v", "fast_hot": "r-D"}


class DataError(RuntimeError):
    pass


# ---------------------------------------------------------------- reading

class Run:
    """One signoff run of signoff/mixer.toml: its rows and the figures that each bench printed."""

    def __init__(self, spec):
        self.spec = Path(spec)
        values = self.spec / "values.csv"
        if not values.is_file():
            raise DataError(f"{values} is missing: run `signoff run signoff/mixer.toml` first")
        self.rows = {}
        with open(values, newline="") as handle:
            for row in csv.DictReader(handle):
                self.rows.setdefault(row["row"], {})[row["where"]] = float(row["value"])

    def samples(self, name):
        found = {int(where.split()[-1]): value for where, value in self.rows.get(name, {}).items() if "sample" in where}
        if not found:
            raise DataError(f"row {name} has no mismatch samples")
        return found

    def figures(self, bench, folder):
        for log in ("post.log", "command.log"):
            path = self.spec / bench / folder / log
            if path.is_file():
                return printed(path)
        raise DataError(f"{self.spec / bench / folder} has no post or command log")

    def figure(self, bench, folder, name):
        values = self.figures(bench, folder)
        if name not in values:
            raise DataError(f"{bench} at {folder} printed no {name}")
        return values[name]

    def corners(self, bench, name):
        return [self.figure(bench, corner, name) for corner in CORNERS]

    def raw(self, bench, folder):
        return read(self.spec / bench / folder / f"{bench}.raw")


class Records:
    """The recorded characterisation: every run's figures and the derived summary."""

    def __init__(self, folder):
        self.runs = self._read(Path(folder) / "characterisation_runs.csv")
        self.summary = self._read(Path(folder) / "characterisation_summary.csv")
        commits = sorted({row["commit"] for row in self.runs})
        self.commit = ", ".join(commits)

    @staticmethod
    def _read(path):
        if not path.is_file():
            raise DataError(f"{path} is missing: run `make characterise` first")
        return read_csv(path)

    def _summary_row(self, sweep, corner, figure):
        for row in self.summary:
            if (row["sweep"], row["corner"], row["figure"]) == (sweep, corner, figure):
                return row
        raise DataError(f"characterisation summary has no {sweep} {corner} {figure}")

    def value(self, sweep, corner, figure):
        row = self._summary_row(sweep, corner, figure)
        if row["value"] == "":
            raise DataError(f"characterisation {sweep} {corner} {figure} has no value: {row['note']}")
        return float(row["value"])

    def optional(self, sweep, corner, figure):
        """A summary figure that may be empty, as an edge that lies beyond the sweep is; None then."""
        row = self._summary_row(sweep, corner, figure)
        return None if row["value"] == "" else float(row["value"])

    def series(self, sweep, corner, key, figure, fixed=None):
        """(point[key], figure) of a sweep's identical-path runs at one corner whose points hold fixed, sorted."""
        points = []
        for row in self.runs:
            point = point_of(row["point"])
            if ((row["sweep"], row["corner"], row["figure"], row["sample"]) == (sweep, corner, figure, "0")
                    and key in point and all(point.get(k) == v for k, v in (fixed or {}).items())):
                points.append((point[key], float(row["value"])))
        return sorted(points)

    def figures(self, sweep, corner, point="nominal", sample="0"):
        found = {row["figure"]: float(row["value"]) for row in self.runs if row["status"] == "ok"
                 and (row["sweep"], row["corner"], row["point"], row["sample"]) == (sweep, corner, point, sample)}
        if not found:
            raise DataError(f"no figures recorded for {sweep} at {corner}, {point}")
        return found

    def failures(self):
        return [row for row in self.runs if row["status"] != "ok"]


def verdict(report):
    path = Path(report)
    if not path.is_file():
        raise DataError(f"{path} is missing: run `signoff run` on its configuration first")
    found = json.loads(path.read_text()).get("verdict")
    if not found:
        raise DataError(f"{path} gives no verdict")
    return found


def core_size(lef):
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", Path(lef).read_text(), re.MULTILINE)
    if not match:
        raise DataError(f"{lef} gives no SIZE")
    return float(match[1]), float(match[2])


# ---------------------------------------------------------------- formatting

def fixed(value, places=1):
    text = f"{value:.{places}f}"
    return text.replace("-", "−") if text.startswith("-") else text


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def spread(values, places=1):
    return fixed(min(values), places), fixed(values[0], places), fixed(max(values), places)


# ---------------------------------------------------------------- tables

def electrical(run, records):
    rows = []

    def corners_row(name, conditions, values, unit, source, places=1):
        low, typical, high = spread(values, places)
        rows.append([name, conditions, low, typical, high, unit, source])

    gains = run.corners("tone", "gain_db")
    corners_row("Conversion gain, source open-circuit voltage to differential I", "RF 433.92 MHz, −40 dBm", gains,
                "dB", "S, X, L", 2)
    rows.append(["Gain spread over the five corners", "", "", "", fixed(max(gains) - min(gains), 2), "dB", "S, X, L"])
    corners_row("IF bandwidth, −3 dB, differential I", "twelve tones at LO + 1 MHz to 12 MHz",
                run.corners("response", "f3db_mhz"), "MHz", "S, X, L", 2)

    irr = run.samples("image_rejection")
    rows.append(["Image rejection, I + jQ, untrimmed", "20 mismatch samples at tt", fixed(min(irr.values())),
                 fixed(float(np.median(list(irr.values())))), fixed(max(irr.values())), "dB", "S, X, L"])
    corners_row("In-band IIP3, available power", "LO + 2 MHz and LO + 3 MHz, −30 dBm each",
                run.corners("twotone", "iip3_dbm"), "dBm", "S, X, L")
    p1db = [records.value("compression", corner, "input_p1db_dbm") for corner in ("tt", "slow_cold", "fast_hot")]
    corners_row("Input 1 dB compression point, available power", "LO + 2 MHz; tt, slow_cold, fast_hot", p1db, "dBm", "C, X")
    for offset in ("20", "80"):
        rows.append([f"Blocker at LO + {offset} MHz for 1 dB desensitisation", "wanted tone LO + 2 MHz, −40 dBm; tt", "",
                     fixed(records.value("blocker", "tt", f"desense_1db_{offset}mhz_dbm")), "", "dBm", "C, X"])
    rows.append(["IIP2, worse of I and Q", "LO + 2 MHz and LO + 2.5 MHz, −30 dBm each; 20 samples at tt",
                 fixed(records.value("iip2", "tt", "worst_iip2_dbm")), fixed(records.value("iip2", "tt", "median_iip2_dbm")),
                 "", "dBm", "C, X"])
    for output in ("i", "q"):
        rows.append([f"Output DC offset, differential {output.upper()}, magnitude", "20 samples at tt", "", "",
                     fixed(records.value("iip2", "tt", f"worst_offset_{output}_mv"), 2), "mV", "C, X"])
    nf = run.corners("model", "nf_db")
    corners_row("SSB noise figure", "2 MHz IF", nf, "dB", "S, M, L", 2)
    nf_low = [records.value("noise", corner, "nf_0p1mhz_db") for corner in CORNERS]
    corners_row("SSB noise figure", "0.1 MHz IF", nf_low, "dB", "C, M", 2)
    flicker = [records.value("noise", corner, "buf_i_flicker_corner_khz") for corner in CORNERS]
    corners_row("Flicker corner of the IF buffer's input noise", "", flicker, "kHz", "C, M", 0)
    corners_row("Input impedance, real part", "433.92 MHz, −40 dBm", run.corners("tone", "zin_re_ohm"), "Ω", "S, X, L", 0)
    corners_row("Input impedance, imaginary part", "433.92 MHz, −40 dBm", run.corners("tone", "zin_im_ohm"), "Ω", "S, X, L", 0)
    corners_row("Input return loss against 50 Ω", "433.92 MHz", run.corners("tone", "return_loss_db"), "dB", "S, X, L", 2)
    psrr_worst = min(records.value("psrr", "tt", f"worst_psrr{k}_db") for k in range(1, 6))
    psrr_median = min(records.value("psrr", "tt", f"median_psrr{k}_db") for k in range(1, 6))
    rows.append(["Supply rejection, ripple on VDD to differential I or Q", "1 MHz to 5 MHz, 10 mV; 20 samples at tt",
                 fixed(psrr_worst), fixed(psrr_median), "", "dB", "C, X"])
    corners_row("Power from VDD, LO and RF applied", "", run.corners("tone", "power_mw"), "mW", "S, X, L", 2)
    corners_row("VDD current with EN low, clock static", "", run.corners("startup", "idle_ua"), "µA", "S, X, L", 2)
    corners_row("Start-up, VDD current within 5% of its final value", "after VDD at 90% and after EN",
                run.corners("startup", "settle_us"), "µs", "S, X, L", 2)
    return markdown_table(["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Source"], rows)


def lo_leakage(run, row_limits):
    rows = []
    levels = {}
    for n in range(1, 9):
        nominal = [run.figure("lo_leakage", corner, f"leak{n}x_dbm") for corner in CORNERS]
        samples = [run.figure("lo_leakage", f"tt_sample_{k}", f"leak{n}x_dbm") for k in range(1, 7)]
        frequency = n * F_LO
        limit = ETSI_BELOW_1GHZ if frequency < 1e9 else ETSI_ABOVE_1GHZ
        guaranteed = fixed(row_limits[n], 0) if n in row_limits else "none"
        worst = max(nominal + samples)
        levels[n] = worst
        rows.append([f"{n}×LO", fixed(frequency / 1e6, 2), fixed(float(np.median(samples))), fixed(worst), guaranteed,
                     fixed(limit, 0), fixed(limit - worst)])
    table = markdown_table(["Harmonic", "Frequency (MHz)", "Typ, median of 6 samples at tt (dBm)",
                            "Max, five corners and 6 samples (dBm)", "Guaranteed by own row (dBm)",
                            "ETSI EN 300 220-1 receiver limit (dBm)", "Margin to the limit (dB)"], rows)
    return table, levels


def row_limits(config):
    """The max of each own LO leakage row, from the configuration."""
    text = Path(config).read_text()
    found = {int(n): float(value) for n, value in
             re.findall(r'name = "lo_leakage_(\d)x"\nfigure = "[^"]+"\nmax = (\S+)', text)}
    if not found:
        raise DataError(f"{config} has no LO leakage rows")
    return found


def harmonic(records):
    rows = []
    for corner in CORNERS:
        rows.append([corner, fixed(records.value("harmonic", corner, "harmonic3_gain_db")),
                     fixed(records.value("harmonic", corner, "harmonic3_rejection_db")),
                     fixed(records.value("harmonic", corner, "harmonic5_gain_db")),
                     fixed(records.value("harmonic", corner, "harmonic5_rejection_db"))])
    return markdown_table(["Corner", "Gain at 3×LO + 2 MHz (dB)", "Rejection of 3×LO + 2 MHz (dB)",
                           "Gain at 5×LO + 2 MHz (dB)", "Rejection of 5×LO + 2 MHz (dB)"], rows)


def duty(records):
    """The duty range of each corner, and the range common to all, as text; an edge beyond the sweep is a bound."""
    swept = [100 * p for p, _ in records.series("duty", "tt", "duty", "irr_db")]
    rows, common = [], {}
    for corner in ("tt", "slow_cold", "fast_hot"):
        cells = [corner]
        for limit in (30, 40):
            low = records.optional("duty", corner, f"duty_min_{limit}db_pct")
            high = records.optional("duty", corner, f"duty_max_{limit}db_pct")
            cells.append(f"{'below ' + fixed(min(swept), 0) if low is None else fixed(low, 2)} to "
                         f"{'above ' + fixed(max(swept), 0) if high is None else fixed(high, 2)}")
            edges = common.setdefault(limit, [[], []])
            edges[0].append(min(swept) if low is None else low)
            edges[1].append(max(swept) if high is None else high)
        rows.append(cells)
    table = markdown_table(["Corner", "Duty with image rejection ≥ 30 dB (%)", "Duty with image rejection ≥ 40 dB (%)"], rows)
    return table, {limit: (max(lows), min(highs)) for limit, (lows, highs) in common.items()}


def duty_one_percent(records):
    """Image rejection at 49% and 51% duty at every corner of the duty sweep."""
    found = [value for corner in ("tt", "slow_cold", "fast_hot")
             for duty, value in records.series("duty", corner, "duty", "irr_db") if abs(abs(duty - 0.5) - 0.01) < 1e-9]
    if len(found) != 6:
        raise DataError(f"the duty sweep has {len(found)} runs at 49% and 51%, expected 6")
    return found


# ---------------------------------------------------------------- plots

def dress(axis, xlabel, ylabel, legend=7):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(alpha=0.3, which="both")
    if legend:
        axis.legend(fontsize=legend)


def save(figure, name, title):
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    path = PLOTS / f"datasheet_{name}.png"
    figure.savefig(path)
    plt.close(figure)
    return path


def plot_gain(run, label):
    figure, axis = plt.subplots(figsize=(5.6, 3.2), dpi=90)
    offsets = np.arange(1, 13)
    for corner in CORNERS:
        axis.plot(offsets, [run.figure("response", corner, f"gain{k}_db") for k in offsets], STYLE[corner],
                  ms=3, lw=1, label=corner)
    dress(axis, "IF (MHz)", "conversion gain (dB)", 7)
    return save(figure, "gain_if", f"conversion gain against IF, response bench ({label})")


def plot_image_rejection(run, label):
    samples = run.samples("image_rejection")
    figure, axis = plt.subplots(figsize=(5.6, 3.0), dpi=90)
    keys = sorted(samples)
    axis.bar(keys, [samples[k] for k in keys], color="tab:blue")
    axis.axhline(30, color="r", lw=1, label="row, 30 dB")
    axis.axhline(40, color="r", lw=1, ls=":", label="stretch row, 40 dB")
    axis.set_xticks(keys)
    axis.tick_params(labelsize=7)
    axis.set_xlabel("mismatch sample at tt")
    axis.set_ylabel("image rejection (dB)")
    axis.legend(fontsize=7, loc="lower right")
    return save(figure, "image_rejection", f"image rejection over the mismatch samples, tone bench ({label})")


def plot_twotone(run, label):
    raw = run.raw("twotone", "tt")
    time, (plus, minus, source) = clip(raw.time, [raw["v(ip)"], raw["v(in)"], raw["v(src)"]], 0.5e-6, 1.5e-6)
    in_phase = plus - minus
    bins = np.arange(1, 11) * 1e6
    levels = np.array([20 * np.log10(amplitude(time, in_phase, f)) for f in bins])
    reference = max(levels[1], levels[2])
    figure, axis = plt.subplots(figsize=(5.6, 3.0), dpi=90)
    axis.vlines(bins / 1e6, -140, levels - reference, color="tab:blue")
    axis.plot(bins / 1e6, levels - reference, "o", ms=3)
    for frequency, name in ((1, "IM3"), (2, "tone"), (3, "tone"), (4, "IM3")):
        axis.annotate(name, (frequency, levels[frequency - 1] - reference), textcoords="offset points", xytext=(4, 4), fontsize=7)
    axis.set_ylim(-130, 10)
    axis.set_xlabel("frequency on differential I (MHz), 1 µs window")
    axis.set_ylabel("dBc")
    axis.grid(alpha=0.3)
    return save(figure, "twotone", f"two tones at LO + 2 MHz and LO + 3 MHz, −30 dBm each, tt ({label})")


def plot_noise(records):
    figure, axis = plt.subplots(figsize=(6.6, 3.2), dpi=90)
    for corner in CORNERS:
        values = records.figures("noise", corner)
        points = [(values[f"sweep{k}_mhz"], values[f"sweep{k}_nf_db"]) for k in range(1, 100) if f"sweep{k}_nf_db" in values]
        if not points:
            raise DataError(f"no noise sweep recorded at {corner}")
        axis.semilogx(*zip(*points), STYLE[corner], ms=3, lw=1, label=corner)
    dress(axis, "IF (MHz)", "SSB noise figure (dB)", 7)
    return save(figure, "noise_figure", f"noise figure against IF, model estimate from .noise ({records.label})")


def plot_return_loss(run, label):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.6, 3.0), dpi=90)
    offsets = np.arange(1, 13)
    frequency = (F_LO + offsets * 1e6) / 1e6
    for corner in CORNERS:
        left.plot(frequency, [run.figure("response", corner, f"return_loss{k}_db") for k in offsets], STYLE[corner],
                  ms=3, lw=1, label=corner)
    dress(left, "RF (MHz)", "return loss against 50 Ω (dB)", 6)
    right.plot(frequency, [run.figure("response", "tt", f"zin{k}_re_ohm") for k in offsets], "k-o", ms=3, lw=1, label="real")
    right.plot(frequency, [run.figure("response", "tt", f"zin{k}_im_ohm") for k in offsets], "k--s", ms=3, lw=1,
               label="imaginary")
    dress(right, "RF (MHz)", "input impedance at tt (Ω)", 7)
    return save(figure, "return_loss", f"RF input above the LO, response bench at −40 dBm a tone ({label})")


def plot_lo_leakage(run, label):
    figure, axis = plt.subplots(figsize=(6.8, 3.2), dpi=90)
    orders = np.arange(1, 9)
    frequency = orders * F_LO / 1e6
    for corner in CORNERS:
        axis.plot(frequency, [run.figure("lo_leakage", corner, f"leak{n}x_dbm") for n in orders], STYLE[corner][2:],
                  ms=4, ls="none", label=corner)
    worst = [max(run.figure("lo_leakage", f"tt_sample_{k}", f"leak{n}x_dbm") for k in range(1, 7)) for n in orders]
    axis.plot(frequency, worst, "x", color="tab:green", ms=6, label="worst of 6 samples, tt")
    axis.step([0, 1000, 1000, 4000], [ETSI_BELOW_1GHZ, ETSI_BELOW_1GHZ, ETSI_ABOVE_1GHZ, ETSI_ABOVE_1GHZ], "r-", lw=1,
              where="post", label="ETSI receiver limit")
    axis.set_ylim(-135, -20)
    dress(axis, "frequency (MHz)", "at the RF pin into 50 Ω (dBm)", 0)
    axis.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    return save(figure, "lo_leakage", f"LO harmonics at the RF pin, RF at rest ({label})")


def plot_characterisation(records):
    figure, axes = plt.subplots(1, 3, figsize=(9.6, 3.0), dpi=90)
    for corner in ("tt", "slow_cold", "fast_hot"):
        points = records.series("compression", corner, "pin_dbm", "gain_db")
        axes[0].plot(*zip(*points), STYLE[corner], ms=3, lw=1, label=corner)
        points = records.series("duty", corner, "duty", "irr_db")
        axes[2].plot([p * 100 for p, _ in points], [v for _, v in points], STYLE[corner], ms=3, lw=1, label=corner)
    axes[0].set_xlabel("input, available power (dBm)")
    axes[0].set_ylabel("conversion gain (dB)")
    for offset, style in ((20e6, "k-o"), (80e6, "k--s")):
        points = records.series("blocker", "tt", "pblk_dbm", "gain_db", {"fblk": offset})
        axes[1].plot(*zip(*points), style, ms=3, lw=1, label=f"LO + {offset / 1e6:g} MHz")
    axes[1].set_xlabel("blocker, available power (dBm)")
    axes[1].set_ylabel("gain of the wanted tone (dB)")
    axes[2].axhline(30, color="r", lw=1)
    axes[2].axhline(40, color="r", lw=1, ls=":")
    # identical paths read 70 dB to 94 dB at 50%, the solver's floor; the axis shows the limits
    axes[2].set_ylim(20, 70)
    axes[2].set_xlabel("2xLO clock duty (%)")
    axes[2].set_ylabel("image rejection (dB)")
    for axis in axes:
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6)
    return save(figure, "characterisation", f"compression, desensitisation and clock duty ({records.label})")


# ---------------------------------------------------------------- the datasheet

def fill(template, values):
    missing = sorted(set(re.findall(r"\{\{(\w+)\}\}", template)) - set(values))
    if missing:
        raise DataError(f"the template asks for {', '.join(missing)}, which nothing gives")
    return re.sub(r"\{\{(\w+)\}\}", lambda match: str(values[match[1]]), template)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="the signoff run that made the figures, as the datasheet names it")
    parser.add_argument("--spec", default=str(ROOT / "build/signoff/mixer/spec"))
    parser.add_argument("--lef", default=str(ROOT / "build/switch_core.lef"))
    parser.add_argument("--reports", nargs=2, default=[str(ROOT / "build/signoff/mixer/report.json"),
                                                       str(ROOT / "build/signoff/switch_core/report.json")],
                        metavar=("MIXER", "CORE"), help="report.json of the two signoff runs")
    parser.add_argument("--records", default=str(ROOT / "doc/records"))
    parser.add_argument("--template", default=str(ROOT / "doc/datasheet.template.md"))
    parser.add_argument("--out", default=str(ROOT / "doc/datasheet.md"))
    args = parser.parse_args(argv)

    try:
        run = Run(args.spec)
        records = Records(args.records)
        commits = records.commit.split(", ")
        records.label = (f"characterisation of commit {commits[0]}" if len(commits) == 1 else
                         f"characterisation of commits {', '.join(commits[:-1])} and {commits[-1]}")
        width, height = core_size(args.lef)
        leakage_table, leakage = lo_leakage(run, row_limits(ROOT / "signoff/mixer.toml"))
        duty_table, duty_range = duty(records)
        gains = run.corners("tone", "gain_db")
        values = {
            "signoff_run": args.run,
            "verdict_mixer": verdict(args.reports[0]),
            "verdict_core": verdict(args.reports[1]),
            "characterisation_run": records.label,
            "failed_runs": str(len(records.failures())),
            "table_electrical": electrical(run, records),
            "table_lo_leakage": leakage_table,
            "table_harmonic": harmonic(records),
            "table_duty": duty_table,
            "gain_tt": fixed(gains[0], 1),
            "gain_min": fixed(min(gains), 1),
            "bandwidth_min": fixed(min(run.corners("response", "f3db_mhz")), 1),
            "nf_tt": fixed(run.figure("model", "tt", "nf_db"), 1),
            "nf_max": fixed(max(run.corners("model", "nf_db")), 1),
            "iip3_min": fixed(min(run.corners("twotone", "iip3_dbm")), 1),
            "iip3_tt": fixed(run.figure("twotone", "tt", "iip3_dbm"), 1),
            "p1db_tt": fixed(records.value("compression", "tt", "input_p1db_dbm"), 1),
            "iip2_median": fixed(records.value("iip2", "tt", "median_iip2_dbm"), 0),
            "irr_duty1_min": fixed(min(duty_one_percent(records)), 1),
            "irr_duty1_max": fixed(max(duty_one_percent(records)), 1),
            "irr_min": fixed(min(run.samples("image_rejection").values()), 1),
            "power_tt": fixed(run.figure("tone", "tt", "power_mw"), 1),
            "zin_re_tt": fixed(run.figure("tone", "tt", "zin_re_ohm"), 0),
            "zin_im_tt": fixed(-run.figure("tone", "tt", "zin_im_ohm"), 0),
            "return_loss_tt": fixed(run.figure("tone", "tt", "return_loss_db"), 1),
            "leak4_max": fixed(leakage[4], 1),
            "leak8_max": fixed(leakage[8], 1),
            "isolation_4x": fixed(leakage[4] - ETSI_ABOVE_1GHZ, 1),
            "isolation_8x": fixed(leakage[8] - ETSI_ABOVE_1GHZ, 1),
            "isolation_needed": fixed(math.ceil(max(leakage[4], leakage[8]) - ETSI_ABOVE_1GHZ + 6), 0),
            "duty30_low": fixed(duty_range[30][0], 1), "duty30_high": fixed(duty_range[30][1], 1),
            "duty40_low": fixed(duty_range[40][0], 2), "duty40_high": fixed(duty_range[40][1], 2),
            "p1db_min": fixed(min(records.value("compression", c, "input_p1db_dbm") for c in ("tt", "slow_cold", "fast_hot")), 1),
            "desense20": fixed(records.value("blocker", "tt", "desense_1db_20mhz_dbm"), 1),
            "desense80": fixed(records.value("blocker", "tt", "desense_1db_80mhz_dbm"), 1),
            "iip2_worst": fixed(records.value("iip2", "tt", "worst_iip2_dbm"), 0),
            "psrr_worst": fixed(min(records.value("psrr", "tt", f"worst_psrr{k}_db") for k in range(1, 6)), 0),
            "hr3_min": fixed(min(records.value("harmonic", c, "harmonic3_rejection_db") for c in CORNERS), 1),
            "hr5_min": fixed(min(records.value("harmonic", c, "harmonic5_rejection_db") for c in CORNERS), 1),
            "startup_max": fixed(max(run.corners("startup", "settle_us")), 2),
            "idle_max": fixed(max(run.corners("startup", "idle_ua")), 1),
            "core_width": fixed(width, 1),
            "core_height": fixed(height, 1),
            "core_area": fixed(width * height / 1e6, 3),
            "bandwidth_change": fixed(max(abs(records.value("multitone", c, "f3db_change_mhz")) for c in CORNERS), 2),
        }
        label = args.run
        plots = [plot_gain(run, label), plot_image_rejection(run, label), plot_twotone(run, label), plot_noise(records),
                 plot_return_loss(run, label), plot_lo_leakage(run, label), plot_characterisation(records)]
        note = ("<!-- written by `make datasheet` (doc/plots/datasheet.py) from doc/datasheet.template.md, "
                "the last signoff run and doc/records; edit the template -->\n")
        text = note + fill(Path(args.template).read_text(), values)
    except (DataError, CharacteriseError, OSError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    for path in plots:
        print(f"wrote {path}")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
