"""Model against transistors: gain at every corner and image rejection of every mismatch sample.

Writes doc/plots/model_vs_transistors.png from a signoff run's spec folder, by default that of
`signoff run signoff/mixer.toml` (build/signoff/mixer/spec). The transistor figures are the tone bench's rows gain
and image_rejection in values.csv; the model's gain at each corner is read from the model bench's log there, and
its image rejection over the same samples is the own stretch row model_image_rejection.
"""
import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
SPEC = ROOT / "build/signoff/mixer/spec"
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]


def read(path):
    table = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            table.setdefault(row["row"], {})[row["where"]] = float(row["value"])
    return table


def model_gain(spec, corner):
    log = Path(spec) / "model" / corner / "command.log"
    found = re.findall(r"^gain_db = (\S+)$", log.read_text(), re.MULTILINE)
    if len(found) != 1:
        sys.exit(f"{log}: no single gain_db")
    return float(found[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--spec", default=str(SPEC))
    parser.add_argument("--run", required=True, help="the run that made the figures, for the title")
    parser.add_argument("--out", default=str(ROOT / "doc/plots/model_vs_transistors.png"))
    args = parser.parse_args()

    table = read(Path(args.spec) / "values.csv")
    missing = [row for row in ("gain", "image_rejection", "model_image_rejection") if row not in table]
    if missing:
        sys.exit(f"values lack {', '.join(missing)}")
    gains = [model_gain(args.spec, corner) for corner in CORNERS]
    samples = sorted(table["image_rejection"], key=lambda where: int(where.split()[-1]))
    if sorted(table["model_image_rejection"]) != sorted(samples):
        sys.exit("the model and the tone bench ran different samples")

    fig, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100)
    x = range(len(CORNERS))
    left.plot(x, [table["gain"][c] for c in CORNERS], "o-", label="transistors (tone bench)")
    left.plot(x, gains, "s--", label="model")
    left.set_xticks(list(x), CORNERS, fontsize=8)
    left.set_ylabel("conversion gain (dB)")
    left.set_title("gain at 2 MHz IF", fontsize=10)
    left.legend(fontsize=8)
    left.grid(alpha=0.3)

    tone = [table["image_rejection"][s] for s in samples]
    model = [table["model_image_rejection"][s] for s in samples]
    right.plot(tone, model, "o")
    low, high = min(tone + model) - 2, max(tone + model) + 2
    right.plot([low, high], [low, high], "k:", lw=1)
    right.axvline(30, color="r", lw=0.8)
    right.set_xlabel("transistors, tone bench (dB)")
    right.set_ylabel("model (dB)")
    right.set_title("image rejection, 20 mismatch samples at tt", fontsize=10)
    right.grid(alpha=0.3)
    fig.suptitle(f"model against transistors, extracted core ({args.run})", fontsize=10)
    fig.tight_layout()
    fig.savefig(args.out)


if __name__ == "__main__":
    main()
