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
    parser.add_argument("bench", choices=["tone", "tone8", "response", "twotone", "startup", "lo_leakage", "blocker",
                                          "iip2", "psrr"])
    parser.add_argument("--raw", help="raw file (default $SIGNOFF_DIR/BENCH.raw)")
    parser.add_argument("--lo", type=float, default=431.92e6, help="LO frequency in Hz")
    parser.add_argument("--window", type=float, nargs=2, default=[0.5e-6, 1.5e-6], metavar=("T0", "T1"))
    parser.add_argument("--rf", type=float, default=433.92e6,
                        help="tone, blocker: RF tone in Hz, read at its distance from the nearest LO harmonic")
    parser.add_argument("--tones", type=_numbers, help="IF offsets of the RF tones above the LO in Hz, comma separated")
    parser.add_argument("--gates",
                        help="tone, tone8: the switch gate vectors in phase order (four, or eight), comma separated")
    parser.add_argument("--drift-start", type=float, metavar="T0",
                        help="tone8: the drift compares the windows [T0, T0 + 1 us] and [T0 + 0.5 us, T0 + 1.5 us] "
                             "(default T0 1.5 us before the end of --window)")
    parser.add_argument("--vtn", type=float, default=0.3, help="tone: switch threshold in V")
    parser.add_argument("--vdd", type=float, help="tone: supply in V (default the mean of v(vdd))")
    parser.add_argument("--floor-ma", type=float, help="startup: least settled supply current of a running bias, in mA")
    parser.add_argument("--margins", action="store_true",
                        help="tone, twotone: saturation margin of each buffer input device (needs its vectors)")
    parser.add_argument("--zin", action="store_true",
                        help="tone, response: input impedance and return loss at each tone (needs v(rf))")
    parser.add_argument("--start", type=float, help="lo_leakage: start of the window in s")
    parser.add_argument("--periods", type=int, help="lo_leakage: length of the window in LO periods, an even count")
    parser.add_argument("--harmonics", type=int, default=4, help="lo_leakage: LO harmonics read")
    parser.add_argument("--blocker", type=float, help="blocker: offset of the blocker above the LO in Hz")
    parser.add_argument("--ripple", type=_numbers, help="psrr: frequencies of the supply ripple in Hz, comma separated")
    return parser


def figures(args):
    if args.margins and args.bench not in ("tone", "twotone"):
        raise ValueError("--margins is for tone and twotone")
    if args.zin and args.bench not in ("tone", "response"):
        raise ValueError("--zin is for tone and response")
    if args.drift_start is not None and args.bench != "tone8":
        raise ValueError("--drift-start is for tone8")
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
    if args.bench == "lo_leakage":
        if args.start is None or args.periods is None or args.periods < 2 or args.periods % 2:
            raise ValueError("lo_leakage needs --start and an even --periods of at least 2")
        return measure.lo_leakage(raw, args.lo, (args.start, args.start + args.periods / args.lo), args.harmonics)
    if args.bench == "blocker":
        if args.blocker is None:
            raise ValueError("blocker needs --blocker")
        return measure.blocker(raw, args.lo, args.rf - args.lo, args.blocker, args.window)
    if args.bench == "iip2":
        tones = args.tones or [2e6, 2.5e6]
        if len(tones) != 2:
            raise ValueError(f"iip2 needs two tones, got {len(tones)}")
        return measure.iip2(raw, args.lo, tones, args.window)
    if args.bench == "psrr":
        return measure.supply_rejection(raw, args.lo, args.ripple or [k * 1e6 for k in range(1, 6)], args.window)
    if args.bench == "response":
        tones = args.tones or [k * 1e6 for k in range(1, 13)]
        results = measure.response(raw, args.lo, tones, args.window)
        if args.zin:
            impedances = measure.input_impedance(raw, args.lo, args.lo + np.asarray(tones), args.window)
            for offset, impedance in zip(tones, impedances):
                label = f"{offset / 1e6:g}".replace(".", "p")
                results[f"zin{label}_re_ohm"] = float(impedance.real)
                results[f"zin{label}_im_ohm"] = float(impedance.imag)
                results[f"return_loss{label}_db"] = float(measure.return_loss_db(impedance))
        return results
    if args.bench in ("tone", "tone8"):
        gates = None
        paths, count = (4, "four") if args.bench == "tone" else (8, "eight")
        if args.gates:
            gates = [name.strip() for name in args.gates.split(",")]
            if len(gates) != paths:
                raise ValueError(f"--gates of {args.bench} needs {count} vectors, got {len(gates)}")
        if args.bench == "tone8":
            return measure.tone8(raw, args.lo, args.window, gates, args.vtn, args.vdd, args.drift_start)
        results = measure.tone(raw, args.lo, args.rf, args.window, gates, args.vtn, args.vdd)
        if args.zin:
            results.update(measure.impedance_figures(raw, args.lo, args.rf, args.window))
    else:
        tones = args.tones or [2e6, 3e6]
        if len(tones) != 2:
            raise ValueError(f"twotone needs two tones, got {len(tones)}")
        results = measure.twotone(raw, args.lo, tones, args.window)
    if args.margins:
        results.update(measure.saturation_margins(raw, BUFFER_DEVICES, args.window))
    return results


def emit(label, compute):
    """Print the figures that compute returns as "name = number", or the error on stderr; the exit code."""
    try:
        with np.errstate(all="ignore"):
            results = compute()
        bad = [name for name, value in results.items() if not math.isfinite(value)]
        if bad:
            raise ValueError(f"non-finite figure: {', '.join(bad)}")
    except Exception as error:
        print(f"{label}: {error}".replace("\n", " "), file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    args = _parser().parse_args(argv)
    return emit(f"quadmix {args.bench}", lambda: figures(args))
