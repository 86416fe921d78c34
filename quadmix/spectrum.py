import numpy as np


class MeasureError(Exception):
    pass


def clip(time, signals, t0, t1):
    """Cut signals to [t0, t1], adding interpolated end points."""
    time = np.asarray(time, dtype=float)
    if not t0 < t1:
        raise MeasureError(f"empty window [{t0:g}, {t1:g}]")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")

    # a simulator's last point can fall one rounding short of the stop time, so an end within half a step passes
    slack = (time[-1] - time[-2]) / 2 if len(time) > 1 else 0.0
    if t0 < time[0] or t1 > time[-1] + slack:
        raise MeasureError(f"window [{t0:g}, {t1:g}] s is outside the data [{time[0]:g}, {time[-1]:g}] s")
    inside = (time > t0) & (time < t1)
    cut_time = np.concatenate(([t0], time[inside], [t1]))
    cut = [np.concatenate(([np.interp(t0, time, x)], np.asarray(x)[inside], [np.interp(t1, time, x)]))
           for x in signals]
    return cut_time, cut


def coefficient(time, x, frequency):
    """(1/T) * integral of x(t) exp(-j 2 pi f t) over the whole of time, x linear between points."""
    omega = 2 * np.pi * frequency
    if omega == 0:
        return mean(time, x)

    # each segment integrated by parts, zero-length steps carry no area
    step = np.diff(time)
    keep = step > 0
    phasor = np.exp(-1j * omega * time)
    edges = np.diff(x * phasor)[keep] / (-1j * omega)
    ramps = np.diff(x)[keep] / step[keep] * np.diff(phasor)[keep] / omega**2
    return np.sum(edges + ramps) / (time[-1] - time[0])


def on_bin(frequency, span):
    cycles = frequency * span
    if abs(cycles - round(cycles)) > 1e-6:
        raise MeasureError(f"{frequency:g} Hz is not on a bin of the {span:g} s window")


def amplitude(time, x, frequency):
    """Single-sided amplitude of a real x at a bin frequency."""
    on_bin(frequency, time[-1] - time[0])
    return 2 * abs(coefficient(time, x, abs(frequency)))


def fit_phasors(time, x, frequencies):
    """Complex amplitudes A_k of known tones, x = DC + sum Re(A_k exp(j 2 pi f_k t)), by a joint least-squares fit."""
    weight = np.sqrt(np.gradient(time))
    columns = [np.ones_like(time)]
    for frequency in frequencies:
        angle = 2 * np.pi * frequency * time
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(columns) * weight[:, None]
    solution, *_ = np.linalg.lstsq(basis, x * weight, rcond=None)
    return solution[1::2] - 1j * solution[2::2]


def fit_tones(time, x, frequencies):
    """Amplitudes of known tones in x by a joint least-squares fit with a DC term."""
    return np.abs(fit_phasors(time, x, frequencies))


def mean(time, x, y=None):
    """Time average of x, or of the product x * y, both linear between points."""
    step = np.diff(time)
    if y is None:
        return np.sum(step * (x[:-1] + x[1:])) / 2 / (time[-1] - time[0])
    products = 2 * x[:-1] * y[:-1] + x[:-1] * y[1:] + x[1:] * y[:-1] + 2 * x[1:] * y[1:]
    return np.sum(step * products) / 6 / (time[-1] - time[0])


def above(time, x, level):
    """Start and end of the part of each segment where x is above level."""
    step = np.diff(time)
    start, end = x[:-1], x[1:]
    with np.errstate(divide="ignore", invalid="ignore"):
        cross = np.clip(np.where(end != start, (level - start) / (end - start), 0.0), 0.0, 1.0) * step
    low = np.where(start > level, 0.0, np.where(end > level, cross, 0.0))
    high = np.where(end > level, step, np.where(start > level, cross, 0.0))
    return low, high


def time_above(time, x, level):
    low, high = above(time, x, level)
    return np.sum(high - low)


def time_both_above(time, x, y, level):
    low_x, high_x = above(time, x, level)
    low_y, high_y = above(time, y, level)
    return np.sum(np.maximum(0.0, np.minimum(high_x, high_y) - np.maximum(low_x, low_y)))


def crossings(time, x, level, rising):
    """Times at which x crosses level upwards (rising) or downwards, by linear interpolation."""
    above = x > level
    steps = np.nonzero(above[1:] != above[:-1])[0]
    steps = steps[above[steps + 1] == rising]
    x0, x1 = x[steps], x[steps + 1]
    t0, t1 = time[steps], time[steps + 1]
    return t0 + (level - x0) * (t1 - t0) / (x1 - x0)
