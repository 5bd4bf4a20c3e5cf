"""Tests of the loop-gain measurement (tone phasors and margins) on signals with known answers."""
import os
import sys
import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from ilixor_meas import MeasureError, tone_phasors, margins  # noqa: E402

TONES = np.array([1, 2, 3, 4, 5, 6, 8, 10, 12, 15, 20, 25, 30, 40, 50, 60]) * 1e6


def two_pole(f, a0=1000.0, f1=10e3, f2=20e6):
    s = 1j * f
    return a0 / ((1 + s / f1) * (1 + s / f2))


def exact_pm_two_pole(a0=1000.0, f1=10e3, f2=20e6):
    f = np.logspace(5, 9, 400001)                   # brute force on a fine grid
    fc = f[np.argmin(np.abs(np.abs(two_pole(f, a0, f1, f2)) - 1))]
    return fc, 180 - np.degrees(np.arctan(fc / f1) + np.arctan(fc / f2))


def test_two_pole_phase_margin():
    fc0, pm0 = exact_pm_two_pole()
    fc, pm, gm = margins(TONES, two_pole(TONES))
    assert fc == pytest.approx(fc0, rel=0.03)
    assert pm == pytest.approx(pm0, abs=2.0)
    assert gm is None                                # two poles never reach -180


def test_inverted_loop_is_not_stable():
    # the same loop with its sign flipped (positive feedback) must not give a margin
    with pytest.raises(MeasureError):
        margins(TONES, -two_pole(TONES))


def test_three_pole_gain_margin():
    # T = a0 / (1 + s/p)^3 with p = 10 MHz: phase -180 at sqrt(3) p, where |T| = a0 / 8
    a0, p = 4.0, 10e6
    T = a0 / (1 + 1j * TONES / p) ** 3
    _, _, gm = margins(TONES, T)
    assert gm == pytest.approx(-20 * np.log10(a0 / 8), abs=0.5)


def test_no_crossover_fails():
    with pytest.raises(MeasureError):
        margins(TONES, 1e6 * two_pole(TONES, f2=1e12))   # |T| > 1 at every tone
    with pytest.raises(MeasureError):
        margins(TONES, 1e-3 * two_pole(TONES))            # |T| < 1 at every tone


def test_frequencies_must_rise():
    with pytest.raises(MeasureError):
        margins(TONES[::-1], two_pole(TONES[::-1]))


def synth(tmax=2.5e-6, seed=1):
    rng = np.random.default_rng(seed)
    t = np.sort(np.concatenate([[0.0, tmax], rng.uniform(0, tmax, 60000)]))   # uneven steps
    amp = np.linspace(1e-3, 2e-3, TONES.size)
    ph = np.radians(np.linspace(-170, 170, TONES.size))
    v = 0.8 + sum(a * np.cos(2 * np.pi * f * t + p) for a, f, p in zip(amp, TONES, ph))
    v += 5e-3 * np.sin(2 * np.pi * 237.3e6 * t)             # a ring-like line off every bin
    return t, v, amp, ph


def test_tone_phasors_known_tones():
    t, v, amp, ph = synth()
    x = tone_phasors(t, v, TONES, 1.5e-6, 2.5e-6)
    assert np.abs(x) == pytest.approx(amp, rel=2e-2)
    assert np.degrees(np.angle(x)) == pytest.approx(np.degrees(ph), abs=1.0)


def test_tone_phasors_ratio_gives_transfer():
    # y = x through a known T: the phasor ratio returns T at every tone
    t, v, amp, ph = synth()
    T = two_pole(TONES)
    y = sum(a * abs(g) * np.cos(2 * np.pi * f * t + p + np.angle(g))
            for a, f, p, g in zip(amp, TONES, ph, T))
    ratio = tone_phasors(t, y, TONES, 1.5e-6, 2.5e-6) / tone_phasors(t, v, TONES, 1.5e-6, 2.5e-6)
    assert np.abs(ratio) == pytest.approx(np.abs(T), rel=3e-2)


def test_partial_periods_fail():
    t, v, _, _ = synth()
    with pytest.raises(MeasureError):
        tone_phasors(t, v, TONES, 1.5e-6, 2.45e-6)


def test_window_outside_trace_fails():
    t, v, _, _ = synth(tmax=2.0e-6)
    with pytest.raises(MeasureError):
        tone_phasors(t, v, TONES, 1.5e-6, 2.5e-6)
