"""Tests of the ring phase-noise estimate on figures worked by hand."""
import math
import os
import sys
import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from ilixor_meas import (MeasureError, density_at, flicker_corner, edge_density,  # noqa: E402
                         ring_kappa, phase_noise_dbc)

F0, OFFSET = 300e6, 1e6


def test_equal_edges_known_answer():
    # S 1e-24 A^2/Hz on both edges at 20 uA: kappa^2 = 2 * 1e-24 / 4e-10 / 4 = 1.25e-15 s,
    # L = 1.25e-15 * 9e16 / 1e12 = 1.125e-10, -99.488 dBc/Hz
    kappa = ring_kappa(1e-24, 20e-6, 1e-24, 20e-6)
    assert kappa ** 2 == pytest.approx(1.25e-15, rel=1e-9)
    assert phase_noise_dbc(F0, OFFSET, kappa) == pytest.approx(-99.488, abs=0.01)


def test_unequal_edges_keep_their_own_current():
    # rise 2e-24 at 10 uA, fall 1e-24 at 40 uA: (2e-14 + 6.25e-16) / 4 = 5.15625e-15 s;
    # the densities swapped between the edges give (1.25e-15 + 1e-14) / 4 = 2.8125e-15 s
    assert ring_kappa(2e-24, 10e-6, 1e-24, 40e-6) ** 2 == pytest.approx(5.15625e-15, rel=1e-9)
    assert ring_kappa(1e-24, 10e-6, 2e-24, 40e-6) ** 2 == pytest.approx(2.8125e-15, rel=1e-9)


def test_twice_the_offset_is_6_db_lower():
    kappa = ring_kappa(1e-24, 20e-6, 1e-24, 20e-6)
    drop = phase_noise_dbc(F0, OFFSET, kappa) - phase_noise_dbc(F0, 2 * OFFSET, kappa)
    assert drop == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_flicker_weighed_by_one_over_2n():
    # 1e-23 of flicker in a 5-stage ring counts as 1e-24 beside 1e-24 of white noise: 3.01 dB more
    assert edge_density(1e-24, 1e-23, 5) == pytest.approx(2e-24, rel=1e-12)
    white = phase_noise_dbc(F0, OFFSET, ring_kappa(1e-24, 20e-6, 1e-24, 20e-6))
    s = edge_density(1e-24, 1e-23, 5)
    both = phase_noise_dbc(F0, OFFSET, ring_kappa(s, 20e-6, s, 20e-6))
    assert both - white == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_flicker_corner_and_density_of_a_known_spectrum():
    f = np.logspace(3, 10, 141)
    white = np.full_like(f, 1e-24)
    flicker = 1e-24 * 1e5 / f                        # meets white at 100 kHz
    assert flicker_corner(f, white, flicker) == pytest.approx(1e5, rel=1e-6)
    assert density_at(f, white + flicker, 1e6) == pytest.approx(1.1e-24, rel=1e-6)


def test_spectrum_without_flicker_fails():
    f = np.logspace(3, 10, 141)
    with pytest.raises(MeasureError, match="not above white"):
        flicker_corner(f, np.full_like(f, 1e-24), np.zeros_like(f))


def test_garbled_spectrum_fails():
    f = np.logspace(3, 10, 141)
    white = np.full_like(f, 1e-24)
    with pytest.raises(MeasureError, match="unequal"):
        flicker_corner(f, white[:-1], 1e-19 / f)
    broken = white.copy()
    broken[40] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        density_at(f, broken, 1e6)
    with pytest.raises(MeasureError, match="outside"):
        density_at(f, white, 1e11)


@pytest.mark.parametrize("args", [(0.0, 20e-6, 1e-24, 20e-6), (1e-24, -20e-6, 1e-24, 20e-6),
                                  (1e-24, 20e-6, None, 20e-6), (1e-24, 20e-6, "x", 20e-6),
                                  (1e-24, 20e-6, 1e-24, float("nan"))])
def test_missing_or_garbled_input_fails(args):
    with pytest.raises(MeasureError):
        ring_kappa(*args)


def test_offset_outside_the_random_walk_fails():
    kappa = ring_kappa(1e-24, 20e-6, 1e-24, 20e-6)
    with pytest.raises(MeasureError):
        phase_noise_dbc(F0, 200e6, kappa)
    with pytest.raises(MeasureError):
        edge_density(1e-24, 1e-23, 0)
