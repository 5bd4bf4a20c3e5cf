"""Figures from sampled waveforms: crossings, frequency, duty, swing, settling, drift, KVCO."""
import numpy as np
from .trace import MeasureError, ShortWindow


def crossings(t, v, level, edge):
    """Times where v crosses level, linearly interpolated; edge is 'rise' or 'fall'."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if edge not in ("rise", "fall"):
        raise ValueError(edge)
    above = v > level
    if edge == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (level - v0) * (t[idx + 1] - t[idx]) / (v1 - v0)


def _window(t, v, t_from, t_to):
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 2 or t.size != v.size:
        raise MeasureError("trace too short or columns of unequal length")
    if t_to is not None and t[-1] < t_to:
        raise MeasureError(f"trace ends at {t[-1]:.4g} s, before the window end {t_to:.4g} s")
    lo = t_from if t_from is not None else t[0]
    hi = t_to if t_to is not None else t[-1]
    m = (t >= lo) & (t <= hi)
    return t[m], v[m]


def frequency(t, v, level, t_from=None, t_to=None, min_periods=8):
    """Mean frequency (Hz) over whole periods between rising crossings inside the window."""
    tw, vw = _window(t, v, t_from, t_to)
    r = crossings(tw, vw, level, "rise")
    if r.size < min_periods + 1:
        raise MeasureError(f"{max(r.size - 1, 0)} whole periods in the window, need {min_periods}")
    return (r.size - 1) / (r[-1] - r[0])


def duty(t, v, level, t_from=None, t_to=None, min_periods=8):
    """Share of each whole period (rise to rise) spent above level, averaged over the window."""
    tw, vw = _window(t, v, t_from, t_to)
    r = crossings(tw, vw, level, "rise")
    f = crossings(tw, vw, level, "fall")
    if r.size < min_periods + 1:
        raise MeasureError(f"{max(r.size - 1, 0)} whole periods in the window, need {min_periods}")
    high = 0.0
    for a, b in zip(r[:-1], r[1:]):
        fall = f[(f > a) & (f < b)]
        if fall.size != 1:
            raise MeasureError(f"{fall.size} falling edges in one period at {a:.4g} s")
        high += fall[0] - a
    return high / (r[-1] - r[0])


def swing_ok(t, v, low, high, t_from=None, t_to=None):
    """True when, inside the window, every period reaches below low and above high."""
    tw, vw = _window(t, v, t_from, t_to)
    mid = 0.5 * (low + high)
    r = crossings(tw, vw, mid, "rise")
    if r.size < 2:
        return False
    for a, b in zip(r[:-1], r[1:]):
        seg = vw[(tw >= a) & (tw <= b)]
        if seg.size == 0 or seg.min() > low or seg.max() < high:
            return False
    return True


def divided(t, clk, vdd, f_ring, t_from, t_to):
    """Divider check over a window: (error of f(clk) against f_ring / 2 in %, duty of clk in %).

    clk must be a full-swing clock (below 10% and above 90% of vdd every period) with at least
    four whole periods in the window, or MeasureError. A window shorter than five periods of
    f_ring / 2 raises ShortWindow first: there a working divider could not show four.
    """
    held = (t_to - t_from) * f_ring / 2
    if held < 5:
        raise ShortWindow(f"the window holds {held:.2f} periods of half the ring's "
                          f"{f_ring / 1e6:.4g} MHz, need 5")
    if not swing_ok(t, clk, 0.1 * vdd, 0.9 * vdd, t_from, t_to):
        raise MeasureError("clk_out does not reach 10%/90% of vdd every period")
    f_div = frequency(t, clk, vdd / 2, t_from, t_to, min_periods=4)
    d_div = duty(t, clk, vdd / 2, t_from, t_to, min_periods=4)
    return abs(f_div - f_ring / 2) / (f_ring / 2) * 100, d_div * 100


def mean_over(t, v, t_from, t_to):
    """Time-weighted mean of v over [t_from, t_to] (trapezoids, ends interpolated)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 2 or t.size != v.size:
        raise MeasureError("trace too short or columns of unequal length")
    if t[0] > t_from or t[-1] < t_to or t_to <= t_from:
        raise MeasureError(f"the trace ({t[0]:.4g}-{t[-1]:.4g} s) does not cover "
                           f"{t_from:.4g}-{t_to:.4g} s")
    inside = (t > t_from) & (t < t_to)
    tw = np.concatenate([[t_from], t[inside], [t_to]])
    vw = np.concatenate([[np.interp(t_from, t, v)], v[inside], [np.interp(t_to, t, v)]])
    return float(np.sum(0.5 * (vw[1:] + vw[:-1]) * np.diff(tw)) / (t_to - t_from))


def halves_drift(t, v, t_from, t_to):
    """Mean of v over the second half of [t_from, t_to] less its mean over the first half.

    A settled node gives about zero. Periodic content cancels exactly when each half holds whole
    periods of it.
    """
    mid = 0.5 * (t_from + t_to)
    return mean_over(t, v, mid, t_to) - mean_over(t, v, t_from, mid)


def settle_time(t, ok, t_ref):
    """max(0, last moment the condition fails - t_ref); the condition must hold at the end.

    ok is a boolean array, one entry per sample. Raises MeasureError if the condition does not
    hold at the last sample (it never settled within the run).
    """
    t = np.asarray(t, float)
    ok = np.asarray(ok, bool)
    if t.size == 0 or t.size != ok.size:
        raise MeasureError("empty trace or unequal lengths")
    if not ok[-1]:
        raise MeasureError("condition does not hold at the end of the run: never settled")
    bad = np.nonzero(~ok)[0]
    if bad.size == 0:
        return 0.0
    # the condition is met from the sample after the last failing one
    t_fail = t[min(bad[-1] + 1, t.size - 1)]
    return max(0.0, t_fail - t_ref)


def rail_start(t, v, t_ref, t_end, tol=5e-3, hold=200e-9, drift_max=1e-3):
    """Peak over the final value and settling time of a rail that starts at t_ref: (peak, settle).

    The final value is the mean over the last hold of [t_ref, t_end]. peak: the highest value in
    the interval less the final value. settle: the last moment the rail is more than tol from the
    final value, less t_ref (0 if never). The rail must stay within tol through the last hold and
    its mean must not move by more than drift_max between that stretch's halves, or MeasureError:
    the interval is too short for a figure.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t_end - t_ref <= hold:
        raise MeasureError(f"interval of {(t_end - t_ref) * 1e9:.0f} ns, not longer than the "
                           f"{hold * 1e9:.0f} ns the final value is read over")
    final = mean_over(t, v, t_end - hold, t_end)
    drift = halves_drift(t, v, t_end - hold, t_end)
    m = (t >= t_ref) & (t <= t_end)
    tw, vw = t[m], v[m]
    if tw.size < 2:
        raise MeasureError("no samples in the interval")
    off = np.abs(vw - final) > tol
    t_off = tw[np.nonzero(off)[0][-1]] if off.any() else t_ref
    if t_off > t_end - hold or abs(drift) > drift_max:
        raise MeasureError(f"the rail is still moving in the last {hold * 1e9:.0f} ns before "
                           f"{t_end * 1e9:.0f} ns (more than {tol * 1e3:g} mV off at "
                           f"{t_off * 1e9:.0f} ns, drift {drift * 1e3:.2g} mV): the interval is "
                           f"too short for a figure")
    return float(vw.max() - final), max(0.0, float(t_off - t_ref))


def kvco_ratio(vctrl, freq, band):
    """Largest over smallest slope df/dvctrl between neighbouring points inside band (f_lo, f_hi).

    A segment counts when both its ends lie in the band. Points need not be sorted. Raises
    MeasureError for fewer than two segments in the band or a slope that is not positive.
    """
    v = np.asarray(vctrl, float)
    f = np.asarray(freq, float)
    if v.size != f.size:
        raise MeasureError("vctrl and frequency of unequal length")
    order = np.argsort(v)
    v, f = v[order], f[order]
    lo, hi = band
    slopes = []
    for i in range(v.size - 1):
        if lo <= f[i] <= hi and lo <= f[i + 1] <= hi:
            dv = v[i + 1] - v[i]
            if dv <= 0:
                raise MeasureError("repeated control value")
            slopes.append((f[i + 1] - f[i]) / dv)
    if len(slopes) < 2:
        raise MeasureError(f"{len(slopes)} segments inside the band {band}: need 2")
    s = np.array(slopes)
    if np.any(s <= 0):
        raise MeasureError("frequency does not rise with control inside the band")
    return float(s.max() / s.min())


def steps(t, v, tol=1e-6):
    """Intervals [(t_start, t_end, value)] over which a stepped source holds one value."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    out = []
    start = 0
    for i in range(1, t.size + 1):
        if i == t.size or abs(v[i] - v[start]) > tol:
            out.append((t[start], t[i - 1], float(v[start])))
            start = i
    return out


def clock_start(t, v, vdd, t_ref, tol=0.05, min_good=4):
    """Start time of a full-swing clock: max(0, end of its last bad period - t_ref).

    A period (rising edge to rising edge at vdd/2) is good when it reaches below 10% and above
    90% of vdd and its length is within tol of the median of the last min_good periods. The clock
    must be good for its last min_good periods and still run at the end of the trace, or
    MeasureError: it never started.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    r = crossings(t, v, vdd / 2, "rise")
    if r.size < min_good + 1:
        raise MeasureError(f"{max(r.size - 1, 0)} clock periods in the run: never started")
    per = np.diff(r)
    p_end = np.median(per[-min_good:])
    if t[-1] - r[-1] > 1.5 * p_end:
        raise MeasureError("no clock edge in the last 1.5 periods of the run: never started")
    good = np.abs(per / p_end - 1) <= tol
    for k in range(per.size):
        seg = v[(t >= r[k]) & (t <= r[k + 1])]
        good[k] &= seg.size > 0 and seg.min() < 0.1 * vdd and seg.max() > 0.9 * vdd
    if not good[-min_good:].all():
        raise MeasureError("clock not full swing and steady over its last periods: never started")
    bad = np.nonzero(~good)[0]
    t_ok = r[0] if bad.size == 0 else r[bad[-1] + 1]
    return max(0.0, t_ok - t_ref)
