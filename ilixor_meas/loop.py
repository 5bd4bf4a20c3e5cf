"""Loop gain from a transient multi-tone injection: tone phasors and stability margins."""
import numpy as np

from .trace import MeasureError


def tone_phasors(t, v, freqs, t_from, t_to, dt=None):
    """Complex amplitude of each tone in freqs (Hz) in v over [t_from, t_to].

    The window must hold a whole number of periods of every tone (checked to 1e-6), so the tones
    are orthogonal over it. v is interpolated onto a uniform grid (dt, default 1/200 of the
    highest tone's period, and never coarser than the trace) and projected on exp(-j 2 pi f t).
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    freqs = np.asarray(freqs, float)
    if t.size < 2 or t[0] > t_from or t[-1] < t_to:
        raise MeasureError("the trace does not cover the Fourier window")
    span = t_to - t_from
    cycles = freqs * span
    whole = np.round(cycles)
    if np.any(np.abs(cycles - whole) > 1e-6 * np.maximum(cycles, 1)) or np.any(whole < 1):
        raise MeasureError("the window does not hold whole periods of every tone")
    if dt is None:
        dt = 1.0 / (200.0 * freqs.max())
    n = int(np.ceil(span / dt))
    tu = t_from + span * np.arange(n) / n            # n points, the window's end excluded
    vu = np.interp(tu, t, v)
    return np.array([2.0 / n * np.sum(vu * np.exp(-2j * np.pi * f * tu)) for f in freqs])


def margins(freqs, loop):
    """Crossover, phase margin and gain margin of a loop gain sampled at rising freqs.

    loop: complex T(f), negative feedback written so that T(0) > 0. The crossover is the first
    fall of |T| through 1 (log-log interpolation between samples); the phase is unwrapped from
    the lowest frequency and interpolated there: pm = 180 + phase. Gain margin: -20 log|T| where
    the phase first reaches -180 (None when it does not within the samples).
    Raises MeasureError when |T| does not cross 1 within the samples, or when T leads at the
    lowest sample (a flipped sign).
    """
    f = np.asarray(freqs, float)
    T = np.asarray(loop, complex)
    if f.size < 2 or np.any(np.diff(f) <= 0):
        raise MeasureError("loop gain frequencies must rise")
    mag = np.abs(T)
    if np.any(mag == 0) or not np.all(np.isfinite(T)):
        raise MeasureError("loop gain has zero or non-finite samples")
    ph = np.degrees(np.unwrap(np.angle(T)))
    if ph[0] > 0:
        # a negative-feedback loop lags at its first tone (above its dominant pole); a lead
        # there means a flipped sign (positive feedback) or a wrong probe: no margin is given
        raise MeasureError(f"loop gain leads by {ph[0]:.1f} deg at the lowest tone: sign or probe wrong")
    lm, lf = np.log10(mag), np.log10(f)
    idx = np.nonzero((lm[:-1] >= 0) & (lm[1:] < 0))[0]
    if idx.size == 0:
        raise MeasureError("the loop gain does not cross 0 dB within the tones")
    k = idx[0]
    x = lm[k] / (lm[k] - lm[k + 1])
    fc = 10 ** (lf[k] + x * (lf[k + 1] - lf[k]))
    pm = 180.0 + ph[k] + x * (ph[k + 1] - ph[k])
    gm = None
    j = np.nonzero((ph[:-1] > -180) & (ph[1:] <= -180))[0]
    if j.size:
        j = j[0]
        y = (ph[j] + 180) / (ph[j] - ph[j + 1])
        gm = -20 * (lm[j] + y * (lm[j + 1] - lm[j]))
    return fc, pm, gm
