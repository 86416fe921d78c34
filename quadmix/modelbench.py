"""Model bench: the model's parameters from block simulations at one corner, then the model.

signoff runs this as a command bench at each corner (and sample), with the corner's header in
$SIGNOFF_HEADER and the cells, the drawn core extracted, in $SIGNOFF_NETLIST. It writes its decks
in $SIGNOFF_DIR, runs ngspice on one thread, and prints every parameter and figure as
"name = number". It exits non-zero when a simulation or a reading fails.

The block simulations:
    switch    .dc of the core's four switches against gate voltage, 1 mV across each: R_sw, G(V_g)
    noise0-3  .noise of each switch, on, driven from an ideal source: its series noise voltage
              (at 10 kHz, where the path's capacitor is far above the switch; the switch carries no
              current, so its noise is white)
    cap       .ac of the four baseband nodes, switches off, buffers biased, driven in quadrature: C
    buffer_i  .ac and .noise of the I buffer with the bias cell: gain and input noise at the IF
    buffer_q  the same for the Q buffer
    lo        a short transient of the whole mixer, RF at rest: the four switch gate waveforms
    buffer_i_sweep, buffer_q_sweep
              with --sweep, .noise of each buffer from 0.1 MHz to 10 MHz: the noise figure against IF

Every deck instantiates all cells in the order of the top level, rewired for its measurement, so
that a mismatch sample draws the same values for the same devices in every deck and in the tone
bench.

The noise figure is a model estimate from .noise: ngspice has no periodic noise analysis, and its
devices make no noise in a transient.
"""

import argparse
import dataclasses
import math
import os
import re
import subprocess
import sys

import numpy as np

from .model import K_BOLTZMANN, Buffer, Mixer, ModelError, Path
from .raw import read
from .spectrum import crossings

F_LO = 431.92e6            # LO frequency of the benches (benches/harness.spice, flo)
F_IF = 2e6                 # IF of the rows
F_SWITCH_NOISE = 10e3      # the switch's .noise: its capacitor far above its on-resistance, so B_k follows RF
R_S = 50.0                 # source resistance of the benches
V_DS = 1e-3                # drain-source voltage of the switch sweep
LO_STOP = 30e-9            # end of the LO transient; EN rises at 5 ns
LO_PERIODS = 3             # periods read at the end of it
SETTLED_DUTY = 2e-3        # largest change of a path's duty between the last two periods
SETTLED_PS = 0.5           # largest change of a path's window centre between them, ps
SWEEP_START = 1e5          # IF range of the noise sweep, Hz
SWEEP_STOP = 1e7
SWEEP_POINTS = 10          # a decade

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- decks

def _cells(nets):
    """Every cell of the top level, in its order, on the given nets (spice/mixer.spice, mixer)."""
    n = {
        "ckp": "0", "ckn": "0", "en_lo": "0", "rf": "rf", "l": ["l0", "l1", "l2", "l3"],
        "b": ["b0", "b1", "b2", "b3"], "bi": ["b0", "b2"], "bq": ["b3", "b1"], "en": "en",
    }
    n.update(nets)
    lines = [
        "* the LO chain, held in reset unless the deck runs it",
        f"xdiv {n['ckp']} {n['ckn']} {n['en_lo']} lo_i lo_ib lo_q lo_qb vdd 0 divider",
        f"xphase lo_i lo_ib lo_q lo_qb {n['en_lo']} p0 p1 p2 p3 vdd 0 phase_gen",
        "xloroutes lo_i lo_ib lo_q lo_qb p0 p1 p2 p3 0 lo_routes",
    ]
    lines += [f"xdrv{k} p{k} d{k} vdd 0 lo_driver" for k in range(4)]
    lines += [
        f"xcore {n['rf']} {' '.join(n['l'])} {' '.join(n['b'])} vdd 0 switch_core",
        f"xroutes {' '.join(n['l'])} {' '.join(n['b'])} 0 routes",
        f"xbias {n['en']} vbp vdd 0 bias",
        f"xbufi {' '.join(n['bi'])} ip in vbp {n['en']} vdd 0 if_buffer",
        f"xbufq {' '.join(n['bq'])} qp qn vbp {n['en']} vdd 0 if_buffer",
        "* output loads of the benches",
        "cip ip 0 1p",
        "cin in 0 1p",
        "cqp qp 0 1p",
        "cqn qn 0 1p",
    ]
    return "\n".join(lines)


def _deck(title, ctx, body, control):
    # the configuration runs its transients on KLU, which breaks .noise
    return f"""* murquadmix model bench: {title}
.include {ctx['header']}
.option sparse
.include {ctx['netlist']}
.include {ctx['root']}/spice/mixer.spice

vdd vdd 0 {{vdd}}
{body}

.control
{control}
rusage time
.endc
.end
"""


def switch_deck(ctx):
    """All four switches swept together: the gate inputs L0B-L3B from VDD down to 0, 1 mV across each switch."""
    vdd = ctx["vdd"]
    body = "\n".join([
        _cells({"rf": "rf", "l": ["lb"] * 4, "en": "0"}),
        "vl lb 0 {vdd}",
        f"vrf rf 0 {V_DS:g}",
        "vb0 b0 0 0", "vb1 b1 0 0", "vb2 b2 0 0", "vb3 b3 0 0",
    ])
    control = f"""dc vl {vdd:.6g} 0 -{vdd / 200:.6g}
write switch.raw v(xcore.g0) v(xcore.g1) v(xcore.g2) v(xcore.g3) i(vb0) i(vb1) i(vb2) i(vb3)"""
    return _deck("switch conductance against gate voltage", ctx, body, control)


def switch_noise_deck(ctx, k):
    """Switch k on, the others off, RF from an ideal source: the noise at B_k referred to that source is the switch's."""
    levels = ["{vdd}"] * 4
    levels[k] = "0"
    body = "\n".join([
        _cells({"rf": "rf", "l": [f"l{j}" for j in range(4)], "b": ["b0", "b1", "b2", "b3"],
                "bi": ["t0", "t2"], "bq": ["t3", "t1"], "en": "0"}),
        *[f"vl{j} l{j} 0 {levels[j]}" for j in range(4)],
        "vrf rf 0 dc 0 ac 1",
        *[f"vb{j} b{j} 0 0" for j in range(4) if j != k],
        *[f"vt{j} t{j} 0 0" for j in range(4)],
    ])
    control = f"""noise v(b{k}) vrf lin 1 {F_SWITCH_NOISE:g} {F_SWITCH_NOISE:g}
setplot noise1
let esw = inoise_spectrum
let gain = onoise_spectrum / inoise_spectrum
print esw gain"""
    return _deck(f"noise of switch {k}", ctx, body, control)


def cap_deck(ctx):
    """Switches off, buffers biased, the four baseband nodes driven in quadrature as the wanted signal drives them."""
    phases = [0, -90, 180, 90]
    body = "\n".join([
        _cells({"rf": "rf", "l": ["lb"] * 4, "en": "vdd"}),
        "vl lb 0 {vdd}",
        "vrf rf 0 0",
        *[f"vb{k} b{k} 0 dc 0 ac 1 {phases[k]}" for k in range(4)],
    ])
    lets = "\n".join(f"let c{k} = imag(-i(vb{k}) / v(b{k})) / (2 * pi * {F_IF:g})" for k in range(4))
    control = f"""ac lin 1 {F_IF:g} {F_IF:g}
{lets}
print c0 c1 c2 c3"""
    return _deck("capacitance of the four paths", ctx, body, control)


def buffer_deck(ctx, which):
    """One buffer driven differentially at its input's rest level (VSS), with the bias cell: gain and input noise."""
    if which == "i":
        nets, out, drive = {"bi": ["dp", "dn"], "bq": ["r0", "r1"]}, "v(ip,in)", "dp dn"
    else:
        nets, out, drive = {"bi": ["r0", "r1"], "bq": ["dp", "dn"]}, "v(qp,qn)", "dp dn"
    nets.update({"rf": "rf", "l": ["lb"] * 4, "b": ["c0", "c1", "c2", "c3"], "en": "vdd"})
    body = "\n".join([
        _cells(nets),
        "vl lb 0 {vdd}",
        "vrf rf 0 0",
        *[f"vc{k} c{k} 0 0" for k in range(4)],
        "vr0 r0 0 0", "vr1 r1 0 0",
        "vn dn 0 0",
        f"vd {drive} dc 0 ac 1",
        f".save all @m.xbuf{which}.xm3.msky130_fd_pr__pfet_01v8[id]",
    ])
    control = f"""op
let itail = @m.xbuf{which}.xm3.msky130_fd_pr__pfet_01v8[id]
print itail
ac lin 1 {F_IF:g} {F_IF:g}
let gre = real({out})
let gim = imag({out})
print gre gim
noise {out} vd lin 1 {F_IF:g} {F_IF:g} 1
setplot noise1
print all"""
    return _deck(f"{which.upper()} buffer gain and input noise", ctx, body, control)


def buffer_sweep_deck(ctx, which):
    """The buffer deck's circuit, its input noise written over the IF range of the noise sweep."""
    deck = buffer_deck(ctx, which)
    head, _, _ = deck.partition(".control")
    control = f"""op
noise {'v(ip,in)' if which == 'i' else 'v(qp,qn)'} vd dec {SWEEP_POINTS} {SWEEP_START:g} {SWEEP_STOP:g}
setplot noise1
write buffer_{which}_sweep.raw inoise_spectrum
rusage time"""
    return f"{head}.control\n{control}\n.endc\n.end\n"


def lo_deck(ctx):
    """The whole mixer in the benches' harness, RF at rest, until the LO chain has run for several periods."""
    return f"""* murquadmix model bench: the LO chain's switch gate waveforms
.include {ctx['header']}
.include {ctx['netlist']}
.include {ctx['root']}/spice/mixer.spice
.include {ctx['root']}/benches/harness.spice

vsup vdd 0 {{vdd}}
vrf src 0 0

.control
tran 1p {LO_STOP:g} 0 2p
write lo.raw v(xdut.xcore.g0) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.g3)
rusage time
.endc
.end
"""


# ---------------------------------------------------------------- running and reading

def run(ctx, name, text):
    """Write the deck, run ngspice in the bench's folder, and return its log."""
    folder = ctx["dir"]
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    try:
        with open(log) as handle:
            output = handle.read()
    except OSError:
        raise BenchError(f"{name}: ngspice left no log (exit {result.returncode}): {result.stdout[-400:]}") from None
    errors = [line for line in output.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed (exit {result.returncode}): {' | '.join(errors[:3])}")
    return output


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed(log, names, deck):
    """The values that a deck printed as 'name = number'; each must be there once, and finite."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*({_NUMBER})\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{deck}: expected one printed value of {name}, found {len(found)}")
        value = float(found[0])
        if not math.isfinite(value):
            raise BenchError(f"{deck}: {name} is not finite")
        values[name] = value
    return values


def switch_sweep(raw, vdd):
    """Conductance of each switch against its gate voltage, and the on-resistance at V_g = VDD."""
    curves = []
    for k in range(4):
        gate = raw[f"v(xcore.g{k})"]
        conductance = np.abs(raw[f"i(vb{k})"]) / V_DS
        order = np.argsort(gate)
        gate, conductance = gate[order], conductance[order]
        if gate[-1] < 0.98 * vdd or gate[0] > 0.02 * vdd:
            raise BenchError(f"switch: gate {k} swings only {gate[0]:.3f} V to {gate[-1]:.3f} V")
        if not conductance[-1] > 100 * conductance[0]:
            raise BenchError(f"switch: switch {k} does not turn off (G {conductance[0]:.3g} S to {conductance[-1]:.3g} S)")
        curves.append((gate, conductance))
    return curves


def windows(raw, curves, f_lo):
    """Each path's conduction window from its gate waveform over the last LO periods.

    The loop conductance is g(t) = 1/(R_s + 1/G(V_g(t))), with G from the switch sweep. The duty is
    its mean over the on value, D = mean(g)*(R_s + R_sw), which is the width of the rectangular
    window that carries the same charge, and the window's centre is the phase of g's fundamental.
    Each figure is taken per period, and the last two periods must agree.
    """
    T = 1.0 / f_lo
    time = raw.time
    stop = time[-1]
    points = 20000
    grid_step = T / points
    results = []
    for k, (gate_curve, g_curve) in enumerate(curves):
        gate = raw[f"v(xdut.xcore.g{k})"]
        r_on = 1.0 / g_curve[-1]
        per_period = []
        for p in range(LO_PERIODS):
            t0 = stop - (LO_PERIODS - p) * T
            t = t0 + (np.arange(points) + 0.5) * grid_step
            vg = np.interp(t, time, gate)
            G = np.interp(vg, gate_curve, g_curve)
            g = G / (1.0 + R_S * G)
            duty = float(np.mean(g)) * (R_S + r_on)
            phase = np.angle(np.sum(g * np.exp(-2j * np.pi * f_lo * t)))
            centre = (-phase / (2 * np.pi * f_lo)) % T
            per_period.append((duty, centre))
        (d1, c1), (d2, c2) = per_period[-2], per_period[-1]
        shift = ((c2 - c1 + T / 2) % T) - T / 2
        if abs(d2 - d1) > SETTLED_DUTY or abs(shift) > SETTLED_PS * 1e-12:
            raise BenchError(f"lo: path {k} has not settled (duty {d1:.4f} then {d2:.4f}, centre moved {shift * 1e12:.2f} ps)")
        rise, fall = _edges(time, gate, stop - 2 * T, stop, float(np.max(gate_curve)))
        results.append({"duty": d2, "centre": c2, "rise": rise, "fall": fall})
    return results


def _edges(time, x, t0, t1, vdd):
    """10-90% rise and fall times of the last full pulse of x in [t0, t1]."""
    inside = (time >= t0) & (time <= t1)
    t, v = time[inside], x[inside]
    lo, hi = 0.1 * vdd, 0.9 * vdd
    r10, r90 = crossings(t, v, lo, True), crossings(t, v, hi, True)
    f90, f10 = crossings(t, v, hi, False), crossings(t, v, lo, False)
    if not (len(r10) and len(r90) and len(f90) and len(f10)):
        raise BenchError("lo: a gate does not swing from 10% to 90% of VDD in the last two periods")
    rise = min(b - a for a in r10 for b in r90 if b > a)
    fall = min(b - a for a in f90 for b in f10 if b > a)
    return rise, fall


# ---------------------------------------------------------------- the bench

def context():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
               if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    ctx = {
        "dir": os.environ["SIGNOFF_DIR"],
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "root": os.getcwd(),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
    }
    for name in ("header", "netlist"):
        if not os.path.isfile(ctx[name]):
            raise BenchError(f"{name} file {ctx[name]} is missing")
    with open(os.path.join(ctx["dir"], ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    return ctx


def parameters(ctx):
    """Every block simulation, and the parameters that the model takes from them."""
    run(ctx, "switch", switch_deck(ctx))
    curves = switch_sweep(read(os.path.join(ctx["dir"], "switch.raw")), ctx["vdd"])

    noise = []
    for k in range(4):
        log = run(ctx, f"noise{k}", switch_noise_deck(ctx, k))
        values = printed(log, ["esw", "gain"], f"noise{k}")
        if not 0.99 < values["gain"] < 1.001:
            raise BenchError(f"noise{k}: RF to B{k} gain {values['gain']:.4f}, the switch is not on")
        noise.append(values["esw"] ** 2)

    log = run(ctx, "cap", cap_deck(ctx))
    caps = printed(log, ["c0", "c1", "c2", "c3"], "cap")

    buffers = {}
    for which in ("i", "q"):
        log = run(ctx, f"buffer_{which}", buffer_deck(ctx, which))
        values = printed(log, ["itail", "gre", "gim", "inoise_spectrum", "onoise_spectrum"], f"buffer_{which}")
        values["loads"] = load_noise_share(log, which, values["onoise_spectrum"])
        buffers[which] = values

    run(ctx, "lo", lo_deck(ctx))
    lo = windows(read(os.path.join(ctx["dir"], "lo.raw")), curves, F_LO)

    return curves, noise, caps, buffers, lo


def load_noise_share(log, which, vnout):
    """Share of the buffer's output noise power that its res_high_po loads make (their .noise contributions)."""
    # ngspice prints each resistor's contribution as a noise voltage at the output, V/rtHz
    pattern = rf"^onoise_r\.xbuf{which}\.xrl[\w\[\]]+\.(?:rbody|rhead)\s*=\s*({_NUMBER})\s*$"
    found = [float(v) for v in re.findall(pattern, log, re.MULTILINE | re.IGNORECASE)]
    if len(found) != 16:
        raise BenchError(f"buffer_{which}: expected the noise of 8 load resistors (body and head), found {len(found)} values")
    return sum(v * v for v in found) / vnout ** 2


def build(ctx, curves, noise, caps, buffers, lo):
    centre0 = lo[0]["centre"]
    T = 1.0 / F_LO
    paths = []
    for k in range(4):
        # window start against path 0's, near k*T/4
        start = (lo[k]["centre"] - lo[k]["duty"] * T / 2) - (centre0 - lo[0]["duty"] * T / 2)
        start = (start - k * T / 4 + T / 2) % T - T / 2 + k * T / 4
        # the switch's noise: the larger of its equilibrium noise 4kT*R_sw and what .noise gives
        # (the kit's channel noise model leaves out part of the on-resistance's noise)
        r_sw = 1.0 / curves[k][1][-1]
        e_sw2 = max(noise[k], 4 * K_BOLTZMANN * (ctx["temp"] + 273.15) * r_sw)
        paths.append(Path(D=lo[k]["duty"], start=start, R_sw=r_sw, C=caps[f"c{k}"], e_sw2=e_sw2))
    bufs = {w: Buffer(complex(b["gre"], b["gim"]), b["inoise_spectrum"] ** 2) for w, b in buffers.items()}
    return Mixer(f_lo=F_LO, R_s=R_S, paths=paths, buf_i=bufs["i"], buf_q=bufs["q"])


def figures(ctx, curves, noise, caps, buffers, lo):
    mixer = build(ctx, curves, noise, caps, buffers, lo)
    T = 1.0 / F_LO
    kt = K_BOLTZMANN * (ctx["temp"] + 273.15)
    out = {}
    for k, p in enumerate(mixer.paths):
        out[f"ron{k}_ohm"] = p.R_sw
        out[f"rn{k}_ohm"] = noise[k] / (4 * kt)
        out[f"c{k}_pf"] = p.C * 1e12
        out[f"duty{k}"] = p.D
        out[f"skew{k}_ps"] = (p.start - k * T / 4) * 1e12
        out[f"rise{k}_ps"] = lo[k]["rise"] * 1e12
        out[f"fall{k}_ps"] = lo[k]["fall"] * 1e12
    for which, b in buffers.items():
        out[f"buf_{which}_gain_db"] = 20 * math.log10(abs(complex(b["gre"], b["gim"])))
        out[f"buf_{which}_phase_deg"] = math.degrees(math.atan2(b["gim"], b["gre"]))
        out[f"buf_{which}_vn_nv"] = b["inoise_spectrum"] * 1e9
        out[f"buf_{which}_tail_ma"] = abs(b["itail"]) * 1e3
        out[f"buf_{which}_load_noise_pct"] = b["loads"] * 100
    out["gain_db"] = mixer.gain_db(F_IF)
    out["irr_db"] = mixer.irr_db(F_IF)
    worst, nf = worst_noise_figure(mixer, F_IF)
    for output, value in nf.items():
        out[f"nf_{output.lower()}_db"] = value
    terms, _ = mixer.noise(F_IF, worst)
    total = sum(terms.values())
    for name, value in terms.items():
        out[f"nf_{name}_pct"] = value / total * 100
    out["nf_db"] = nf[worst]
    return out


def flicker_corner(frequency, density, deck):
    """The frequency at which the 1/f part of a noise density equals its white part, from a least-squares fit."""
    (white, flicker), *_ = np.linalg.lstsq(np.column_stack([np.ones_like(frequency), 1 / frequency]), density, rcond=None)
    # a corner under 1 Hz is a fit of white noise alone
    if not (white > 0 and flicker > white * 1.0):
        raise BenchError(f"{deck}: no white and flicker parts in its input noise")
    return flicker / white


def noise_sweep(ctx, mixer):
    """Noise figure against IF, each output with its buffer's input noise at that IF, and each buffer's flicker
    corner.

    The buffers' gain is taken at 2 MHz for every IF: their output pole lies above 200 MHz.
    """
    spectra = {}
    for which in ("i", "q"):
        run(ctx, f"buffer_{which}_sweep", buffer_sweep_deck(ctx, which))
        raw = read(os.path.join(ctx["dir"], f"buffer_{which}_sweep.raw"))
        frequency, density = raw.data[:, 0], raw["inoise_spectrum"] ** 2
        if frequency[0] > SWEEP_START * 1.001 or frequency[-1] < SWEEP_STOP * 0.999:
            raise BenchError(f"buffer_{which}_sweep: the sweep runs {frequency[0]:g} Hz to {frequency[-1]:g} Hz only")
        spectra[which] = density
    out = {f"buf_{which}_flicker_corner_khz": flicker_corner(frequency, density, f"buffer_{which}_sweep") / 1e3
           for which, density in spectra.items()}
    for k, f_if in enumerate(frequency, start=1):
        point = dataclasses.replace(mixer, buf_i=Buffer(mixer.buf_i.gain, float(spectra["i"][k - 1])),
                                    buf_q=Buffer(mixer.buf_q.gain, float(spectra["q"][k - 1])))
        worst, nf = worst_noise_figure(point, f_if)
        out[f"sweep{k}_mhz"] = f_if / 1e6
        out[f"sweep{k}_nf_db"] = nf[worst]
    return out


def worst_noise_figure(mixer, f_if):
    """The output (I or Q) with the higher noise figure, and both figures."""
    nf = {output: mixer.nf_db(f_if, output) for output in ("I", "Q")}
    return max(nf, key=nf.get), nf


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quadmix.modelbench", description=__doc__.splitlines()[0])
    parser.add_argument("--sweep", action="store_true",
                        help=f"also the noise figure at IFs from {SWEEP_START:g} Hz to {SWEEP_STOP:g} Hz")
    args = parser.parse_args(argv)
    try:
        ctx = context()
        blocks = parameters(ctx)
        results = figures(ctx, *blocks)
        if args.sweep:
            results.update(noise_sweep(ctx, build(ctx, *blocks)))
        bad = [name for name, value in results.items() if not math.isfinite(value)]
        if bad:
            raise BenchError(f"non-finite figure: {', '.join(bad)}")
    except (BenchError, ModelError, OSError, ValueError) as error:
        print(f"quadmix model: {error}".replace("\n", " "), file=sys.stderr)
        return 1
    print("* noise figures are model estimates from .noise: ngspice has no periodic noise analysis")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
