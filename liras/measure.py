import numpy as np
from scipy.optimize import minimize_scalar


class MeasureError(ValueError):
    pass


def edges(time, signal, swing, edge, low=0.3, high=0.7):
    """Times at half swing of the full transitions of a logic signal.

    A transition counts only once the signal has passed from below low*swing to
    above high*swing (or back), so a runt into the middle band is no edge.
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    if swing <= 0:
        raise MeasureError("swing must be positive")
    signal = np.asarray(signal)
    state = np.where(signal < low * swing, -1, np.where(signal > high * swing, 1, 0))
    settled = np.nonzero(state)[0]
    if len(settled) < 2:
        return np.array([])
    levels = state[settled]
    changes = np.nonzero(levels[1:] != levels[:-1])[0]
    wanted = 1 if edge == "rise" else -1
    middle = 0.5 * swing
    times = []
    for change in changes:
        if levels[change + 1] != wanted:
            continue
        first, last = settled[change], settled[change + 1]
        segment = signal[first : last + 1] - middle
        index = np.nonzero(segment[:-1] * segment[1:] <= 0)[0][0] + first
        y0, y1 = signal[index], signal[index + 1]
        t0, t1 = time[index], time[index + 1]
        times.append(t0 if y1 == y0 else t0 + (middle - y0) * (t1 - t0) / (y1 - y0))
    return np.array(times)


def runts(time, signal, swing, low=0.1, high=0.9):
    """Excursions that leave one rail band and return to it without reaching the other."""
    signal = np.asarray(signal)
    state = np.where(signal < low * swing, -1, np.where(signal > high * swing, 1, 0))
    count = 0
    previous = 0
    inside = False
    for value in state:
        if value == 0:
            inside = True
            continue
        if inside and previous == value:
            count += 1
        inside = False
        previous = value
    return count


def first_after(times, moment, what):
    later = times[times > moment]
    if len(later) == 0:
        raise MeasureError(f"no {what} after {moment * 1e9:.3f} ns")
    return later[0]


def integral(time, trace, start, stop):
    """Integral of a trace over [start, stop], trapezoidal."""
    if stop <= start:
        raise MeasureError("integration window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("integration window lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(t, time, trace)
    return float(np.trapezoid(values, t))


def energy(time, power, start, stop):
    return integral(time, power, start, stop)


def rounds_above(vsense, vlow):
    """Leading launches at which the sensed node still stood above the reference."""
    below = np.nonzero(np.asarray(vsense) <= np.asarray(vlow))[0]
    return int(below[0]) if len(below) else len(vsense)


def code_from_bits(levels, swing):
    """Unsigned code from bit voltages, least significant first."""
    bits = [1 if level > 0.7 * swing else 0 if level < 0.3 * swing else None for level in levels]
    if None in bits:
        raise MeasureError(f"code bit between the thresholds: {list(levels)}")
    return sum(bit << index for index, bit in enumerate(bits))


def relation_codes(vhigh, vlow, k):
    """Rounds n of the discharge law V_low = V_high (1 - k)^n."""
    vhigh, vlow = np.asarray(vhigh, float), np.asarray(vlow, float)
    if np.any(vhigh <= 0) or np.any(vlow <= 0):
        raise MeasureError("voltages must be positive")
    return np.log(vhigh / vlow) / -np.log1p(-k)


def fit_k(codes, vhigh, vlow):
    """k that minimises the largest distance of the codes from the discharge law."""
    codes = np.asarray(codes, float)
    if len(codes) < 2:
        raise MeasureError("a fit needs two codes at least")

    def worst(log_k):
        return np.max(np.abs(codes - relation_codes(vhigh, vlow, np.exp(log_k))))

    grid = np.linspace(np.log(1e-4), np.log(0.2), 400)
    best = grid[np.argmin([worst(point) for point in grid])]
    step = grid[1] - grid[0]
    result = minimize_scalar(worst, bounds=(best - step, best + step), method="bounded",
                             options={"xatol": 1e-9})
    k = float(np.exp(result.x))
    return k, float(worst(result.x))


def mean_steps(rails, codes):
    """Mean step of each interval between rail levels, in volts per code.

    An interval whose code does not rise has no finite step and gives inf.
    """
    rails, codes = np.asarray(rails, float), np.asarray(codes, float)
    if len(rails) != len(codes) or len(rails) < 2:
        raise MeasureError("rails and codes must pair up, two at least")
    rise = np.diff(codes)
    width = np.diff(rails)
    with np.errstate(divide="ignore"):
        return np.where(rise > 0, width / np.where(rise > 0, rise, 1), np.inf)


def local_k(rails, codes):
    """k of each interval from its end codes, inf where the code does not rise."""
    rails, codes = np.asarray(rails, float), np.asarray(codes, float)
    rise = np.diff(codes)
    ratio = np.log(rails[1:] / rails[:-1])
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(rise > 0, -np.expm1(-ratio / np.where(rise > 0, rise, 1)), np.inf)
