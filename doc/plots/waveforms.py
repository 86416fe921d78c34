"""Waveform plot of one tone run: switch gates, baseband capacitors, buffer outputs and bias currents.

Writes doc/plots/waveforms_tt.png from the tone bench's raw file, by default that of
`signoff sim signoff/mixer.toml tone --corner tt --samples 0`.
"""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from quadmix.raw import read  # noqa: E402

RUN = ROOT / "build/signoff/mixer.sim.tone/spec/tone/tt/tone.raw"
LO_PERIOD = 1 / 431.92e6
PFET = "msky130_fd_pr__pfet_01v8[id]"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--raw", default=str(RUN))
    parser.add_argument("--out", default=str(ROOT / "doc/plots/waveforms_tt.png"))
    args = parser.parse_args()
    raw = read(args.raw)
    time = raw.time

    figure, axes = plt.subplots(2, 2, figsize=(9, 5.6), dpi=80)

    # two LO periods of the four switch gates
    start = 1.0e-6
    inside = (time >= start) & (time <= start + 2 * LO_PERIOD)
    for k in range(4):
        axes[0, 0].plot((time[inside] - start) * 1e9, raw[f"v(xdut.xcore.g{k})"][inside], label=f"G{k}")
    axes[0, 0].axhline(0.3, color="grey", linewidth=0.8, linestyle=":")
    axes[0, 0].set(title="switch gates", xlabel="time from 1 us (ns)", ylabel="V")
    axes[0, 0].legend(loc="upper right", fontsize=7, ncol=4)

    # baseband capacitors and outputs over the measurement window
    window = (time >= 0.5e-6) & (time <= 1.5e-6)
    for k in range(4):
        axes[0, 1].plot(time[window] * 1e6, raw[f"v(xdut.b{k})"][window] * 1e3, linewidth=0.6, label=f"B{k}")
    axes[0, 1].set(title="baseband capacitors", xlabel="time (us)", ylabel="mV")
    axes[0, 1].legend(loc="upper right", fontsize=7, ncol=4)

    in_phase = raw["v(ip)"] - raw["v(in)"]
    quadrature = raw["v(qp)"] - raw["v(qn)"]
    axes[1, 0].plot(time[window] * 1e6, in_phase[window] * 1e3, label="I = IP - IN")
    axes[1, 0].plot(time[window] * 1e6, quadrature[window] * 1e3, label="Q = QP - QN")
    axes[1, 0].set(title="buffer outputs", xlabel="time (us)", ylabel="mV")
    axes[1, 0].legend(loc="upper right", fontsize=7)

    # bias from EN rising to the end of the run
    axes[1, 1].plot(time * 1e6, raw[f"i(@m.xdut.xbias.xm1.{PFET})"] * 1e6 * 20, label="reference x 20")
    axes[1, 1].plot(time * 1e6, raw[f"i(@m.xdut.xbufi.xm3.{PFET})"] * 1e6, label="I tail")
    axes[1, 1].plot(time * 1e6, raw[f"i(@m.xdut.xbufq.xm3.{PFET})"] * 1e6, linestyle="--", label="Q tail")
    axes[1, 1].axvspan(0.5, 1.5, color="grey", alpha=0.15)
    axes[1, 1].set(title="bias currents (shaded: measurement window)", xlabel="time (us)", ylabel="uA")
    axes[1, 1].legend(loc="upper right", fontsize=7)

    for axis in axes.flat:
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}, from {args.raw}: "
          f"I peak {np.max(np.abs(in_phase[window])) * 1e3:.1f} mV")


if __name__ == "__main__":
    main()
