import sys

import numpy as np

from .spectrum import MeasureError, clip, mean

BAND = 0.05
AVERAGE_S = 3e-6
GUARD_S = 0.1e-6


def _first_crossing(time, x, level, after, rising):
    """First time after `after` that x crosses level in the given direction, interpolated."""
    side = x >= level if rising else x <= level
    hits = np.flatnonzero(side[1:] & ~side[:-1] & (time[1:] > after)) + 1
    if not hits.size:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")
    k = hits[0]
    return time[k - 1] + (level - x[k - 1]) * (time[k] - time[k - 1]) / (x[k] - x[k - 1])


def _settled(time, x, end):
    """Mean of x over the last AVERAGE_S before end."""
    average_time, (tail,) = clip(time, [x], end - AVERAGE_S, end)
    return mean(average_time, tail)


def _settling(time, current, begin, end, final):
    """Time from begin to the last entry into a 5% band around final, or None if still outside at the end."""
    inside = (time >= begin) & (time <= end)
    outside = np.flatnonzero(inside & (np.abs(current - final) > BAND * final))
    if not outside.size:
        return 0.0
    k = outside[-1]
    if time[k] >= end - AVERAGE_S / 10:
        return None

    # the entry is interpolated, since the solver's steps far from EN are up to 20 ns long
    edge = final * (1 + np.copysign(BAND, current[k] - final))
    entry = time[k] + (edge - current[k]) * (time[k + 1] - time[k]) / (current[k + 1] - current[k])
    return max(entry - begin, 0.0)


def _pin_excursion(time, pin, begin, end):
    """Droop and overshoot of the pin voltage after begin, from its mean over the last AVERAGE_S before end."""
    settled = _settled(time, pin, end)
    after = pin[time > begin]
    return settled - after.min(), after.max() - settled


def startup(raw, floor):
    """Settling and overshoot of the bench supply's current after the VDD ramp and after EN rises again.

    A part whose settled current stays below floor (A) never started, so its settling time is left out
    and the reason goes to stderr, which fails the row and not the run.
    """
    time, supply, pin, enable = raw.time, raw["v(supply)"], raw["v(vdd)"], raw["v(en)"]
    current = -raw["i(vsup)"]
    level = supply.max()

    powered = _first_crossing(time, supply, 0.9 * level, 0.0, rising=True)
    disabled = _first_crossing(time, enable, level / 2, powered, rising=False)
    enabled = _first_crossing(time, enable, level / 2, disabled, rising=True)

    parts = {"vdd": (powered, disabled - GUARD_S), "en": (enabled, time[-1])}
    figures = {}
    settling = {}
    for name, (begin, end) in parts.items():
        final = _settled(time, current, end)
        figures[f"run_{name}_ma"] = final * 1e3
        if final < floor:
            print(f"startup: current after {name.upper()} settles at {final:.3g} A, below the running floor "
                  f"of {floor:.3g} A, so the bias never started", file=sys.stderr)
            continue
        settled = _settling(time, current, begin, end, final)
        if settled is None:
            print(f"startup: current after {name.upper()} is still outside 5% of {final:.3g} A at {end:.3g} s",
                  file=sys.stderr)
            continue
        settling[name] = settled
        figures[f"settle_{name}_us"] = settled * 1e6

    if len(settling) == len(parts):
        figures["settle_us"] = max(settling.values()) * 1e6
    running = figures["run_en_ma"] >= floor * 1e3
    if running:
        after_enable = time > enabled
        figures["peak_ratio"] = current[after_enable].max() / (figures["run_en_ma"] / 1e3)
    if running and figures["run_vdd_ma"] > 0:
        figures["restart_ratio"] = figures["run_en_ma"] / figures["run_vdd_ma"]

    idle_time, (idle,) = clip(time, [current], disabled + (enabled - disabled) / 2, enabled)
    figures["idle_ua"] = mean(idle_time, idle) * 1e6

    droop, overshoot = _pin_excursion(time, pin, enabled, time[-1])
    figures["vdd_pin_droop_mv"] = droop * 1e3
    figures["vdd_pin_overshoot_mv"] = overshoot * 1e3
    return figures
