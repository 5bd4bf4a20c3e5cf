"""Ring jitter and phase noise from one stage's output noise current: an estimate, not a periodic
noise analysis."""
import math

import numpy as np

from .trace import MeasureError


def _positive(name, value, allow_zero=False):
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}")
    if not math.isfinite(x) or x < 0 or (x == 0 and not allow_zero):
        kind = "non-negative" if allow_zero else "positive"
        raise MeasureError(f"{name} must be a finite {kind} number, not {value!r}")
    return x


def _spectrum(freq, *densities):
    f = np.asarray(freq, float)
    out = [np.asarray(d, float) for d in densities]
    if f.ndim != 1 or f.size < 2 or any(d.shape != f.shape for d in out):
        raise MeasureError("noise spectrum too short or columns of unequal length")
    if not (np.all(np.isfinite(f)) and all(np.all(np.isfinite(d)) for d in out)):
        raise MeasureError("noise spectrum holds a value that is not finite")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("noise frequencies must be positive and rising")
    if any(np.any(d < 0) for d in out):
        raise MeasureError("a noise density is negative")
    return f, out


def density_at(freq, density, at):
    """Density at frequency at, interpolated on log-log axes inside the sweep."""
    f, (d,) = _spectrum(freq, density)
    at = _positive("frequency", at)
    if not f[0] <= at <= f[-1]:
        raise MeasureError(f"{at:.4g} Hz lies outside the noise sweep {f[0]:.4g}-{f[-1]:.4g} Hz")
    if np.any(d <= 0):
        raise MeasureError("a noise density is zero, so it cannot be read on a log scale")
    return float(np.exp(np.interp(np.log(at), np.log(f), np.log(d))))


def flicker_corner(freq, white, flicker):
    """Frequency (Hz) where the flicker density falls to the white density, interpolated on log
    axes. Flicker must exceed white at the bottom of the sweep and fall below it at the top."""
    f, (w, fl) = _spectrum(freq, white, flicker)
    if np.any(w <= 0):
        raise MeasureError("the white noise density is zero somewhere in the sweep")
    above = fl > w
    if not above[0]:
        raise MeasureError("flicker noise is not above white noise at the bottom of the sweep")
    if above[-1]:
        raise MeasureError("flicker noise is still above white noise at the top of the sweep")
    k = int(np.argmin(above))
    if fl[k] == 0:
        return float(f[k])
    r0, r1 = math.log(fl[k - 1] / w[k - 1]), math.log(fl[k] / w[k])
    x0, x1 = math.log(f[k - 1]), math.log(f[k])
    return float(math.exp(x0 + (x1 - x0) * r0 / (r0 - r1)))


def edge_density(white, flicker, stages):
    """The noise current density (A^2/Hz) that stands for one edge in ring_kappa when the phase
    noise at an offset is wanted: white + flicker / 2N, with flicker read at the offset.

    Flicker is slow against a period, so it moves every edge that its device drives by the same
    amount; the device drives one edge of the 2N in a period, which weighs it by 1 / 2N against
    white noise, whose edges are independent.
    """
    white = _positive("white noise density", white)
    flicker = _positive("flicker noise density", flicker, allow_zero=True)
    if isinstance(stages, bool) or not isinstance(stages, (int, np.integer)) or stages < 1:
        raise MeasureError(f"the stage count must be a positive integer, not {stages!r}")
    return white + flicker / (2 * stages)


def ring_kappa(rise_density, rise_current, fall_density, fall_current):
    """kappa = sigma_T / sqrt(T) in s^0.5, for stages whose output carries the noise current
    density rise_density (A^2/Hz, one-sided) while it is pulled up through the switching point
    by rise_current (A), and fall_density with fall_current while it is pulled down.

    An edge integrates its density on the node for one stage delay t_d, so it moves by
    sigma_e^2 = S t_d / (2 I^2). A period holds N rises and N falls and lasts 2N t_d, so
    kappa^2 = (S_r / I_r^2 + S_f / I_f^2) / 4, with neither N nor t_d left in it.
    """
    s_r = _positive("rise noise density", rise_density)
    s_f = _positive("fall noise density", fall_density)
    i_r = _positive("rise current", rise_current)
    i_f = _positive("fall current", fall_current)
    return math.sqrt((s_r / i_r ** 2 + s_f / i_f ** 2) / 4)


def phase_noise_dbc(f0, offset, kappa):
    """Single-sideband phase noise (dBc/Hz) at offset (Hz) from f0 (Hz) of an oscillator whose
    period jitter grows as kappa sqrt(t): L = kappa^2 f0^2 / offset^2, the same as
    sigma_T^2 f0^3 / offset^2 with sigma_T the jitter of one period."""
    f0 = _positive("oscillation frequency", f0)
    offset = _positive("offset", offset)
    kappa = _positive("kappa", kappa)
    # the 1/df^2 form holds only well above the Lorentzian's corner, pi f0^2 kappa^2
    if not 10 * math.pi * f0 ** 2 * kappa ** 2 < offset < f0 / 2:
        raise MeasureError(f"an offset of {offset:.4g} Hz is outside the range where L = kappa^2 f0^2 / df^2 holds")
    return 10 * math.log10(kappa ** 2 * f0 ** 2 / offset ** 2)
