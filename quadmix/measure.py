import numpy as np

from .spectrum import (MeasureError, amplitude, clip, coefficient, crossings, fit_phasors, fit_tones, mean, on_bin,
                       time_above, time_both_above)

SOURCE_OHMS = 50.0
IF_SEARCH_HZ = 50e6
LO_HARMONICS_FITTED = 8


def _baseband(raw, window, quadrature=True):
    names = ["v(src)", "v(ip)", "v(in)"] + (["v(qp)", "v(qn)"] if quadrature else [])
    time, vectors = clip(raw.time, [raw[name] for name in names], *window)
    source, in_phase = vectors[0], vectors[1] - vectors[2]
    if not quadrature:
        return time, source, in_phase
    return time, source, in_phase, vectors[3] - vectors[4]


def _db(ratio):
    return 20 * np.log10(ratio)


def _sidebands(time, in_phase, quadrature, frequency):
    """Coefficients of I + jQ at +f and -f, from those of the real I and Q at +f."""
    i_coefficient = coefficient(time, in_phase, frequency)
    q_coefficient = coefficient(time, quadrature, frequency)
    return i_coefficient + 1j * q_coefficient, np.conj(i_coefficient) + 1j * np.conj(q_coefficient)


def _strongest(time, in_phase, quadrature, span):
    """Frequency of the strongest component of I + jQ, DC and LO ripple excluded, signed."""
    bins = np.arange(1, int(np.floor(IF_SEARCH_HZ * span + 1e-9)) + 1) / span
    upper, lower = np.transpose([_sidebands(time, in_phase, quadrature, f) for f in bins])
    magnitudes = np.abs(np.concatenate((upper, lower)))
    return np.concatenate((bins, -bins))[np.argmax(magnitudes)]


def _power_mw(raw, window):
    # ngspice gives a supplying source negative current
    supply_time, (supply, current) = clip(raw.time, [raw["v(vdd)"], raw["i(vsup)"]], *window)
    return -mean(supply_time, supply, current) * 1e3


def _gate_figures(raw, lo, window, gates, vtn, vdd):
    """Overlap, gap, width at VDD/2 and duty at vtn of the switch gates, each after the one before it."""
    gate_time, (supply, *phases) = clip(raw.time, [raw["v(vdd)"]] + [raw[name] for name in gates], *window)
    if vdd is None:
        vdd = mean(gate_time, supply)
    span = gate_time[-1] - gate_time[0]
    periods = span * lo
    count = len(phases)
    following = [phases[(k + 1) % count] for k in range(count)]
    overlaps = [time_both_above(gate_time, phase, after, vtn) for phase, after in zip(phases, following)]
    figures = {
        "overlap_ps": max(overlaps) / periods * 1e12,
        "gap_ps": min(gate_gap(gate_time, phase, after, vtn) for phase, after in zip(phases, following)) * 1e12,
    }
    for k, phase in enumerate(phases):
        figures[f"phase{k}_width_ps"] = time_above(gate_time, phase, vdd / 2) / periods * 1e12
        figures[f"phase{k}_duty"] = time_above(gate_time, phase, vtn) / span
    return figures


def tone(raw, lo, rf, window, gates=None, vtn=0.3, vdd=None):
    time, source, in_phase, quadrature = _baseband(raw, window)
    span = time[-1] - time[0]
    # a tone near an odd LO harmonic converts to its distance from that harmonic
    intermediate = rf - round(rf / lo) * lo
    on_bin(intermediate, span)

    open_circuit = fit_tones(time, source, [rf])[0]
    wanted, image = _sidebands(time, in_phase, quadrature, intermediate)
    figures = {
        "if_mhz": _strongest(time, in_phase, quadrature, span) / 1e6,
        "gain_db": _db(amplitude(time, in_phase, intermediate) / open_circuit),
        "irr_db": _db(abs(wanted) / abs(image)),
        "drift_pct": drift(time, in_phase, intermediate),
        "power_mw": _power_mw(raw, window),
        "vopen_mv": open_circuit * 1e3,
    }
    if gates:
        figures.update(_gate_figures(raw, lo, window, gates, vtn, vdd))
    return figures


# the eight-path tone bench: LO harmonic and IF offset of the wanted tone, the second fundamental tone and the
# third- and fifth-harmonic tones
HARMONIC_TONES = {"wanted": (1, 2e6), "second": (1, 4e6), "third": (3, 3e6), "fifth": (5, 1e6)}
DRIFT_SPAN = 1e-6
DRIFT_STEP = 0.5e-6


def pole_through(first, second):
    """Gain at any IF of a single pole through two (IF, gain) points, from 1/gain^2 = a + b f^2."""
    (f1, g1), (f2, g2) = first, second
    slope = (g2**-2 - g1**-2) / (f2**2 - f1**2)
    intercept = g1**-2 - slope * f1**2

    def gain(frequency):
        inverse = intercept + slope * frequency**2
        if not inverse > 0:
            raise MeasureError(f"the single-pole fit through {f1:g} Hz and {f2:g} Hz has no gain at {frequency:g} Hz")
        return inverse**-0.5
    return gain


def drift_windows(start):
    """The eight-path drift pair: two whole windows of DRIFT_SPAN, DRIFT_STEP apart, the first from start."""
    return (start, start + DRIFT_SPAN), (start + DRIFT_STEP, start + DRIFT_STEP + DRIFT_SPAN)


def tone8(raw, lo, window, gates=None, vtn=0.3, vdd=None, drift_start=None):
    """Gain, image rejection and third- and fifth-harmonic rejection of the eight-path mixer. HR3 and HR5 are the
    fundamental's gain at the harmonic tone's IF (single pole through the two fundamental tones) over the harmonic
    tone's conversion gain, on differential I and on differential Q, and the worse of the two. The drift compares
    the wanted tone over the pair of drift_windows(drift_start), by default the pair that ends with the window."""
    time, source, in_phase, quadrature = _baseband(raw, window)
    span = time[-1] - time[0]
    offsets = {name: offset for name, (_, offset) in HARMONIC_TONES.items()}
    for offset in offsets.values():
        on_bin(offset, span)
    if drift_start is None:
        drift_start = window[1] - DRIFT_STEP - DRIFT_SPAN
    pair = drift_windows(drift_start)
    sources = dict(zip(HARMONIC_TONES, fit_tones(time, source, [n * lo + f for n, f in HARMONIC_TONES.values()])))

    wanted, image = _sidebands(time, in_phase, quadrature, offsets["wanted"])
    figures = {
        "if_mhz": _strongest(time, in_phase, quadrature, span) / 1e6,
        "gain_db": _db(amplitude(time, in_phase, offsets["wanted"]) / sources["wanted"]),
        "gain4_db": _db(amplitude(time, in_phase, offsets["second"]) / sources["second"]),
        "irr_db": _db(abs(wanted) / abs(image)),
        "drift_pct": _drift8(raw, pair, offsets),
        "power_mw": _power_mw(raw, window),
        "vopen_mv": sources["wanted"] * 1e3,
    }

    for label, channel in (("i", in_phase), ("q", quadrature)):
        gains = {name: amplitude(time, channel, offsets[name]) / sources[name] for name in HARMONIC_TONES}
        fundamental = pole_through((offsets["wanted"], gains["wanted"]), (offsets["second"], gains["second"]))
        for harmonic in ("third", "fifth"):
            n = HARMONIC_TONES[harmonic][0]
            figures[f"hr{n}_{label}_db"] = _db(fundamental(offsets[harmonic]) / gains[harmonic])
    figures["hr3_db"] = min(figures["hr3_i_db"], figures["hr3_q_db"])
    figures["hr5_db"] = min(figures["hr5_i_db"], figures["hr5_q_db"])

    if gates:
        figures.update(_gate_figures(raw, lo, window, gates, vtn, vdd))
    return figures


def gate_gap(time, gate, following, vtn):
    """Smallest time from the gate's fall through vtn to the following gate's rise through it, negative where the
    two conduct together."""
    falls = crossings(time, gate, vtn, False)
    rises = crossings(time, following, vtn, True)
    if not len(falls) or not len(rises):
        raise MeasureError("a switch gate does not cross the threshold in the window")
    # a rise is paired with a fall within half a period; the window cuts off the partner of the first or last edge
    period = float(np.median(np.diff(falls))) if len(falls) > 1 else np.inf
    distance = rises[:, None] - falls[None, :]
    nearest = np.argmin(np.abs(distance), axis=1)
    gaps = distance[np.arange(len(rises)), nearest]
    gaps = gaps[np.abs(gaps) < period / 2]
    if not len(gaps):
        raise MeasureError("no gate fall lies within half a period of the following gate's rise")
    return float(np.min(gaps))


def drift(time, x, frequency, windows=None):
    """Change of the tone's amplitude from the first window to the second, in percent of the second. The windows
    default to the two halves of time."""
    if windows is None:
        middle = (time[0] + time[-1]) / 2
        windows = ((time[0], middle), (middle, time[-1]))
    cuts = [clip(time, [x], *ends) for ends in windows]
    first, second = (amplitude(cut_time, cut_x, frequency) for cut_time, (cut_x,) in cuts)
    return abs(second - first) / second * 100


def _drift8(raw, windows, offsets):
    # the bench's tones and their products lie on the integer-MHz grid, which is orthogonal only over whole
    # microseconds
    for ends in windows:
        for offset in offsets.values():
            on_bin(offset, ends[1] - ends[0])
    start, end = min(ends[0] for ends in windows), max(ends[1] for ends in windows)
    time, (positive, negative) = clip(raw.time, [raw["v(ip)"], raw["v(in)"]], start, end)
    return drift(time, positive - negative, offsets["wanted"], windows)


def one_pole(frequency, gain, pole):
    return gain / np.sqrt(1 + (frequency / pole) ** 2)


def response(raw, lo, offsets, window):
    time, source, in_phase = _baseband(raw, window, quadrature=False)
    offsets = np.asarray(offsets, dtype=float)
    sources = fit_tones(time, source, lo + offsets)
    gains = np.array([amplitude(time, in_phase, f) for f in offsets]) / sources
    figures = {f"gain{offset / 1e6:g}_db".replace(".", "p"): _db(gain) for offset, gain in zip(offsets, gains)}

    # one-pole fit, started from the straight line 1/gain^2 = a + b f^2
    from scipy.optimize import curve_fit

    slope, intercept = np.polyfit(offsets**2, 1 / gains**2, 1)
    if slope > 0 and intercept > 0:
        start = [1 / np.sqrt(intercept), np.sqrt(intercept / slope)]
    else:
        start = [gains[0], offsets[-1]]
    try:
        (flat, pole), _ = curve_fit(one_pole, offsets, gains, p0=start)
    except RuntimeError as error:
        raise MeasureError(f"one-pole fit failed: {error}") from None
    pole = abs(pole)

    # first crossing of 3 dB below the fitted flat gain
    limit = _db(flat) - 3
    gains_db = _db(gains)
    below = np.flatnonzero(gains_db < limit)
    if below.size:
        k = below[0]
        f_left, g_left = (offsets[k - 1], gains_db[k - 1]) if k else (0.0, _db(flat))
        corner = f_left + (offsets[k] - f_left) * (g_left - limit) / (g_left - gains_db[k])
    else:
        corner = pole
    figures["f3db_mhz"] = corner / 1e6
    figures["f3db_fit_mhz"] = pole / 1e6
    return figures


def twotone(raw, lo, offsets, window):
    time, source, in_phase = _baseband(raw, window, quadrature=False)
    first, second = offsets
    low, high = 2 * first - second, 2 * second - first
    if low <= 0 or high <= 0:
        raise MeasureError(f"IM3 products at {low:g} Hz and {high:g} Hz must both be above DC")

    level = np.mean(fit_tones(time, source, [lo + first, lo + second]))
    pin = available_dbm(level)
    fundamental = np.mean([_db(amplitude(time, in_phase, f)) for f in (first, second)])
    im3_low = _db(amplitude(time, in_phase, low)) - fundamental
    im3_high = _db(amplitude(time, in_phase, high)) - fundamental
    floor = max(_db(amplitude(time, in_phase, f)) for f in empty_bins(time[-1] - time[0], first, second)) - fundamental
    return {
        "pin_dbm": pin,
        "im3_low_dbc": im3_low,
        "im3_high_dbc": im3_high,
        "iip3_dbm": min(pin - im3_low / 2, pin - im3_high / 2),
        "floor_dbc": floor,
        "floor_margin_db": min(im3_low, im3_high) - floor,
    }


def empty_bins(span, first, second, reach=2):
    """Bins within reach of either IM3 product that hold no odd product of order three or lower.

    Even-order products cancel in the differential output of a balanced circuit, so a bin such as
    first + second counts as empty.
    """
    spacing = 1 / span
    products = {abs(a * first + b * second) for a in range(-3, 4) for b in range(-3, 4) if abs(a) + abs(b) in (1, 3)}
    taken = {round(f / spacing) for f in products}
    bins = set()
    for product in (2 * first - second, 2 * second - first):
        centre = round(product / spacing)
        bins.update(k for k in range(centre - reach, centre + reach + 1) if k > 0 and k not in taken)
    if not bins:
        raise MeasureError("no empty bin near the IM3 products")
    return sorted(k * spacing for k in bins)


def saturation_margins(raw, devices, window):
    """Smallest gate voltage plus threshold magnitude minus drain voltage of each PMOS over the window.

    devices: (label, gate vector, drain vector, threshold vector). A PMOS stays saturated while its drain
    lies below V_G + |V_th|, so a positive margin is headroom and a negative one is triode.
    """
    figures = {}
    for label, gate, drain, threshold in devices:
        _, (vg, vd, vth) = clip(raw.time, [raw[gate], raw[drain], raw[threshold]], *window)
        figures[f"sat_margin_{label}_mv"] = float(np.min(vg + np.abs(vth) - vd)) * 1e3
    figures["sat_margin_min_mv"] = min(figures.values())
    return figures


def input_impedance(raw, lo, frequencies, window):
    """Impedance into the RF pin at each frequency, from the source's open-circuit voltage and the pin's voltage.

    The pin also carries the LO's harmonics (the switches' charge at every edge) and each tone's mirror about the LO,
    so the fit holds them too. Returns complex impedances in ohm.
    """
    time, (source, pin) = clip(raw.time, [raw["v(src)"], raw["v(rf)"]], *window)
    frequencies = np.asarray(frequencies, dtype=float)
    offsets = np.abs(frequencies - lo)
    mirrors = 2 * lo - frequencies
    harmonics = lo * np.arange(1, LO_HARMONICS_FITTED + 1)
    basis = np.unique(np.concatenate((frequencies, mirrors, offsets, harmonics)))
    basis = basis[basis > 0]
    at = np.searchsorted(basis, frequencies)
    sources = fit_phasors(time, source, frequencies)
    pins = fit_phasors(time, pin, basis)[at]
    if np.any(np.abs(sources - pins) == 0):
        raise MeasureError("the RF pin equals the source: no current flows into the mixer")
    return SOURCE_OHMS * pins / (sources - pins)


def return_loss_db(impedance, reference=SOURCE_OHMS):
    reflection = (impedance - reference) / (impedance + reference)
    return -_db(np.abs(reflection))


def impedance_figures(raw, lo, rf, window):
    impedance = input_impedance(raw, lo, [rf], window)[0]
    return {
        "zin_re_ohm": float(impedance.real),
        "zin_im_ohm": float(impedance.imag),
        "return_loss_db": float(return_loss_db(impedance)),
    }


def dbm(amplitude_v, ohms=SOURCE_OHMS):
    """Power of a sine of this peak amplitude into a resistor, in dBm."""
    return 10 * np.log10(amplitude_v**2 / (2 * ohms) / 1e-3)


def lo_leakage(raw, lo, window, harmonics=4):
    """LO harmonics at the RF pin, in dBm into the source resistance, over a window of whole LO periods.

    Each harmonic is also read in both halves of the window, and its largest change between them, in dB, is
    returned as settle_db (harmonics more than 60 dB under the strongest are left out of that figure).
    """
    time, (pin,) = clip(raw.time, [raw["v(rf)"]], *window)
    span = time[-1] - time[0]
    on_bin(2 * lo, span)
    middle = (time[0] + time[-1]) / 2
    halves = [clip(time, [pin], *ends) for ends in ((time[0], middle), (middle, time[-1]))]
    orders = range(1, harmonics + 1)
    whole = np.array([amplitude(time, pin, n * lo) for n in orders])
    parts = np.array([[amplitude(half_time, half_pin, n * lo) for n in orders] for half_time, (half_pin,) in halves])
    if not np.all(whole > 0):
        raise MeasureError("an LO harmonic at the RF pin is exactly zero")
    figures = {f"leak{n}x_dbm": float(dbm(level)) for n, level in zip(orders, whole)}
    strong = whole >= whole.max() * 1e-3
    changes = np.abs(_db(parts[1][strong] / parts[0][strong]))
    figures["settle_db"] = float(changes.max())
    figures["rf_dc_mv"] = mean(time, pin) * 1e3
    return figures


def available_dbm(open_circuit, ohms=SOURCE_OHMS):
    """Available power of a source of this open-circuit peak amplitude, in dBm."""
    return 10 * np.log10(open_circuit**2 / (8 * ohms) / 1e-3)


def blocker(raw, lo, wanted, offset, window):
    """Gain of the wanted tone at LO + wanted, on differential I, beside a blocker at LO + offset."""
    time, source, in_phase = _baseband(raw, window, quadrature=False)
    wanted_level, blocker_level = fit_tones(time, source, [lo + wanted, lo + offset])
    return {
        "gain_db": _db(amplitude(time, in_phase, wanted) / wanted_level),
        "blocker_dbm": available_dbm(blocker_level),
        "blocker_gain_db": _db(amplitude(time, in_phase, offset) / blocker_level),
    }


def baseband_amplitudes(time, x, frequencies, lo, harmonics=4):
    """Amplitudes at baseband frequencies, fitted together with the LO's first harmonics.

    The outputs carry LO ripple, and a window that holds no whole number of LO periods would let it leak into
    bins that are read 70 dB to 90 dB under the tones.
    """
    basis = list(frequencies) + [n * lo for n in range(1, harmonics + 1)]
    return np.abs(fit_phasors(time, x, basis)[:len(frequencies)])


def iip2(raw, lo, offsets, window):
    """Second-order intercept from the difference product of two tones, on differential I and on Q, and the
    output DC offsets. The input power is the available power of one tone.
    """
    time, source, in_phase, quadrature = _baseband(raw, window)
    first, second = offsets
    for frequency in offsets:
        on_bin(frequency, time[-1] - time[0])
    products = [first, second, abs(second - first), 2 * first, 2 * second, first + second,
                abs(2 * first - second), abs(2 * second - first)]
    if len(set(products)) != len(products) or 0 in products:
        raise MeasureError(f"tones at {first:g} Hz and {second:g} Hz give products that share a bin")
    level = np.mean(fit_tones(time, source, [lo + first, lo + second]))
    pin = available_dbm(level)
    figures = {"pin_dbm": pin}
    for name, output in (("i", in_phase), ("q", quadrature)):
        levels = _db(baseband_amplitudes(time, output, products, lo))
        fundamental = np.mean(levels[:2])
        figures[f"im2_{name}_dbc"] = levels[2] - fundamental
        figures[f"iip2_{name}_dbm"] = pin - figures[f"im2_{name}_dbc"]
        figures[f"offset_{name}_mv"] = mean(time, output) * 1e3
    figures["iip2_dbm"] = min(figures["iip2_i_dbm"], figures["iip2_q_dbm"])
    return figures


def supply_rejection(raw, lo, frequencies, window):
    """Ripple on v(vdd) at each frequency over the spur that it makes on differential I and on Q, in dB.

    The figure of each frequency is the worse of I and Q.
    """
    time, vectors = clip(raw.time, [raw[name] for name in ("v(vdd)", "v(ip)", "v(in)", "v(qp)", "v(qn)")], *window)
    supply, in_phase, quadrature = vectors[0], vectors[1] - vectors[2], vectors[3] - vectors[4]
    for frequency in frequencies:
        on_bin(frequency, time[-1] - time[0])
    ripples = fit_tones(time, supply, frequencies)
    if np.any(ripples < 1e-6):
        raise MeasureError(f"no ripple on v(vdd) at {frequencies[int(np.argmin(ripples))]:g} Hz")
    spurs = np.maximum(baseband_amplitudes(time, in_phase, frequencies, lo),
                       baseband_amplitudes(time, quadrature, frequencies, lo))
    figures = {}
    for frequency, ripple, spur in zip(frequencies, ripples, spurs):
        label = f"{frequency / 1e6:g}".replace(".", "p")
        figures[f"ripple{label}_mv"] = ripple * 1e3
        figures[f"psrr{label}_db"] = _db(ripple / spur)
    figures["psrr_min_db"] = min(value for name, value in figures.items() if name.startswith("psrr"))
    return figures
