import argparse
import math
import os
import sys

import numpy as np

from . import measure, startup
from .raw import read


# the buffer input devices of the top level: label, gate, drain and threshold vectors
# (the I buffer takes B0 on INP and B2 on INN, the Q buffer B3 on INP and B1 on INN; XM1's drain is OUTN)
_PFET = "msky130_fd_pr__pfet_01v8[vth]"
BUFFER_DEVICES = [
    ("i_inp", "v(xdut.b0)", "v(in)", f"@m.xdut.xbufi.xm1.{_PFET}"),
    ("i_inn", "v(xdut.b2)", "v(ip)", f"@m.xdut.xbufi.xm2.{_PFET}"),
    ("q_inp", "v(xdut.b3)", "v(qn)", f"@m.xdut.xbufq.xm1.{_PFET}"),
    ("q_inn", "v(xdut.b1)", "v(qp)", f"@m.xdut.xbufq.xm2.{_PFET}"),
]


def _numbers(text):
    return [float(item) for item in text.split(",") if item.strip()]


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m quadmix", description="Figures of a mixer bench's raw file.")
    parser.add_argument("bench", choices=["tone", "response", "twotone", "startup"])
    parser.add_argument("--raw", help="raw file (default $SIGNOFF_DIR/BENCH.raw)")
    parser.add_argument("--lo", type=float, default=431.92e6, help="LO frequency in Hz")
    parser.add_argument("--window", type=float, nargs=2, default=[0.5e-6, 1.5e-6], metavar=("T0", "T1"))
    parser.add_argument("--rf", type=float, default=433.92e6, help="tone: RF frequency in Hz")
    parser.add_argument("--tones", type=_numbers, help="IF offsets of the RF tones above the LO in Hz, comma separated")
    parser.add_argument("--gates", help="tone: the four switch gate vectors, phases 0 to 3, comma separated")
    parser.add_argument("--vtn", type=float, default=0.3, help="tone: switch threshold in V")
    parser.add_argument("--vdd", type=float, help="tone: supply in V (default the mean of v(vdd))")
    parser.add_argument("--floor-ma", type=float, help="startup: least settled supply current of a running bias, in mA")
    parser.add_argument("--margins", action="store_true",
                        help="tone, twotone: saturation margin of each buffer input device (needs its vectors)")
    return parser


def figures(args):
    if args.margins and args.bench not in ("tone", "twotone"):
        raise ValueError("--margins is for tone and twotone")
    if args.raw:
        path = args.raw
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], f"{args.bench}.raw")
    else:
        raise ValueError("no --raw given and SIGNOFF_DIR is not set")
    raw = read(path)

    if args.bench == "startup":
        if args.floor_ma is None or not args.floor_ma > 0:
            raise ValueError("startup needs a positive --floor-ma")
        return startup.startup(raw, args.floor_ma * 1e-3)
    if args.bench == "response":
        tones = args.tones or [k * 1e6 for k in range(1, 13)]
        return measure.response(raw, args.lo, tones, args.window)
    if args.bench == "tone":
        gates = None
        if args.gates:
            gates = [name.strip() for name in args.gates.split(",")]
            if len(gates) != 4:
                raise ValueError(f"--gates needs four vectors, got {len(gates)}")
        results = measure.tone(raw, args.lo, args.rf, args.window, gates, args.vtn, args.vdd)
    else:
        tones = args.tones or [2e6, 3e6]
        if len(tones) != 2:
            raise ValueError(f"twotone needs two tones, got {len(tones)}")
        results = measure.twotone(raw, args.lo, tones, args.window)
    if args.margins:
        results.update(measure.saturation_margins(raw, BUFFER_DEVICES, args.window))
    return results


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        with np.errstate(all="ignore"):
            results = figures(args)
        bad = [name for name, value in results.items() if not math.isfinite(value)]
        if bad:
            raise ValueError(f"non-finite figure: {', '.join(bad)}")
    except Exception as error:
        print(f"quadmix {args.bench}: {error}".replace("\n", " "), file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0
