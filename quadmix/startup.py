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


def _settling(time, current, begin, end):
    """Settled current (mean of the last AVERAGE_S before end) and the time from begin to the last exit from a 5% band."""
    average_time, (tail,) = clip(time, [current], end - AVERAGE_S, end)
    final = mean(average_time, tail)
    if final <= 0:
        raise MeasureError(f"no running current before {end:g} s ({final:g} A)")
    inside = (time >= begin) & (time <= end)
    outside = np.flatnonzero(inside & (np.abs(current - final) > BAND * final))
    if outside.size and time[outside[-1]] >= end - AVERAGE_S / 10:
        raise MeasureError(f"current still {current[outside[-1]]:g} A, outside 5% of {final:g} A, at {time[outside[-1]]:g} s")
    last = time[outside[-1]] if outside.size else begin
    return final, max(last - begin, 0.0)


def startup(raw):
    time, supply, enable = raw.time, raw["v(vdd)"], raw["v(en)"]
    current = -raw["i(vsup)"]
    level = supply.max()

    powered = _first_crossing(time, supply, 0.9 * level, 0.0, rising=True)
    disabled = _first_crossing(time, enable, level / 2, powered, rising=False)
    enabled = _first_crossing(time, enable, level / 2, disabled, rising=True)

    from_supply, settle_supply = _settling(time, current, powered, disabled - GUARD_S)
    from_enable, settle_enable = _settling(time, current, enabled, time[-1])
    idle_time, (idle,) = clip(time, [current], disabled + (enabled - disabled) / 2, enabled)

    return {
        "settle_vdd_us": settle_supply * 1e6,
        "settle_en_us": settle_enable * 1e6,
        "settle_us": max(settle_supply, settle_enable) * 1e6,
        "run_low_ma": min(from_supply, from_enable) * 1e3,
        "run_high_ma": max(from_supply, from_enable) * 1e3,
        "idle_ua": mean(idle_time, idle) * 1e6,
    }
