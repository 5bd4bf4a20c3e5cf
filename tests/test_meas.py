"""Tests of the measurement package on traces with known answers (tests/cases/)."""
import os
import sys
import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from ilixor_meas import (MeasureError, ShortWindow, read_wrdata, read_pairs, frequency, duty,  # noqa: E402
                         settle_time, kvco_ratio, swing_ok, steps, clock_start, divided,
                         halves_drift, rail_start)

CASES = os.path.join(ROOT, "tests", "cases")
F, D, VDD = 100e6, 0.30, 1.8


def load(name):
    d = read_wrdata(os.path.join(CASES, name), ["v(out)"])
    return d["time"], d["v(out)"]


def test_square_frequency_and_duty():
    t, v = load("square.dat")
    assert frequency(t, v, VDD / 2) == pytest.approx(F, rel=1e-3)
    assert duty(t, v, VDD / 2) == pytest.approx(D, rel=1e-3)
    assert swing_ok(t, v, 0.1 * VDD, 0.9 * VDD)


def test_swapped_edges_give_complement_duty():
    t, v = load("square_swapped.dat")
    assert frequency(t, v, VDD / 2) == pytest.approx(F, rel=1e-3)
    assert duty(t, v, VDD / 2) == pytest.approx(1 - D, rel=1e-3)


def test_half_swing_is_not_full_swing():
    t, v = load("square.dat")
    assert not swing_ok(t, 0.5 * v, 0.1 * VDD, 0.9 * VDD)


def test_divided_against_twice_its_frequency():
    t, v = load("square.dat")
    err, d = divided(t, v, VDD, 2 * F, 0, t[-1])
    assert err == pytest.approx(0, abs=0.1)
    assert d == pytest.approx(100 * D, rel=1e-3)


def test_undivided_clock_is_a_factor_two_off():
    t, v = load("square.dat")
    err, _ = divided(t, v, VDD, F, 0, t[-1])
    assert err == pytest.approx(100, rel=1e-3)


def test_divided_needs_full_swing():
    t, v = load("square.dat")
    with pytest.raises(MeasureError, match="10%/90%"):
        divided(t, 0.5 * v, VDD, 2 * F, 0, t[-1])


def test_truncated_trace_fails():
    t, v = load("truncated.dat")
    with pytest.raises(MeasureError):
        frequency(t, v, VDD / 2)
    with pytest.raises(MeasureError):
        duty(t, v, VDD / 2, t_from=0, t_to=12 / F)


def test_garbled_file_fails():
    with pytest.raises(MeasureError, match="not a number"):
        load("garbled.dat")


def test_missing_file_fails():
    with pytest.raises(MeasureError, match="missing"):
        load("no_such_trace.dat")


def test_missing_column_fails():
    with pytest.raises(MeasureError, match="no column"):
        read_wrdata(os.path.join(CASES, "square.dat"), ["v(clk_out)"])


@pytest.mark.parametrize("order", [1, -1])
def test_kvco_ratio_unequal_slopes_both_orders(order):
    v = np.array([0.5, 0.6, 0.7, 0.8, 0.9])
    f = np.array([150.0, 210.0, 260.0, 360.0, 450.0])   # in band: 500 then 1000 MHz/V
    assert kvco_ratio(v[::order], f[::order], (200, 400)) == pytest.approx(2.0)
    f2 = np.array([150.0, 210.0, 310.0, 360.0, 450.0])  # steep part first: 1000 then 500
    assert kvco_ratio(v[::order], f2[::order], (200, 400)) == pytest.approx(2.0)


def test_kvco_ratio_needs_two_segments():
    with pytest.raises(MeasureError):
        kvco_ratio([0.5, 0.6, 0.7], [100.0, 300.0, 500.0], (200, 400))


def test_kvco_ratio_rejects_falling_curve():
    with pytest.raises(MeasureError):
        kvco_ratio([0.5, 0.6, 0.7], [390.0, 300.0, 250.0], (200, 400))


def test_settle_before_reference_is_zero():
    t = np.linspace(0, 1e-6, 1001)
    ok = t > 0.2e-6
    assert settle_time(t, ok, t_ref=0.5e-6) == 0.0


def test_settle_after_reference():
    t = np.linspace(0, 1e-6, 1001)
    ok = t >= 0.7e-6
    assert settle_time(t, ok, t_ref=0.5e-6) == pytest.approx(0.2e-6, abs=2e-9)


def test_settle_uses_last_failure_not_first_success():
    t = np.linspace(0, 1e-6, 1001)
    ok = (t > 0.3e-6) & ~((t > 0.6e-6) & (t < 0.65e-6))   # holds, slips, holds again
    assert settle_time(t, ok, t_ref=0.5e-6) == pytest.approx(0.15e-6, abs=2e-9)


def test_never_settles_fails():
    t = np.linspace(0, 1e-6, 1001)
    ok = (t > 0.3e-6) & (t < 0.9e-6)
    with pytest.raises(MeasureError, match="never settled"):
        settle_time(t, ok, t_ref=0.5e-6)


def test_steps_of_a_staircase():
    t = np.arange(10.0)
    v = np.array([0.5] * 4 + [0.55] * 3 + [0.6] * 3)
    s = steps(t, v)
    assert [x[2] for x in s] == [0.5, 0.55, 0.6]
    assert s[1][0] == 4.0 and s[1][1] == 6.0


def _clock(t_on, t_end=2e-6, f=50e6, vdd=1.8, dt=0.1e-9):
    """A 0..vdd clock that is flat (0 V) before t_on, then a square wave of f."""
    t = np.arange(0, t_end, dt)
    v = np.where((t >= t_on) & (((t - t_on) * f) % 1.0 < 0.5), vdd, 0.0)
    return t, v


def test_clock_start_after_reference():
    t, v = _clock(t_on=0.6e-6)
    assert clock_start(t, v, 1.8, t_ref=0.5e-6) == pytest.approx(0.1e-6, abs=1e-9)


def test_clock_start_before_reference_is_zero():
    t, v = _clock(t_on=0.2e-6)
    assert clock_start(t, v, 1.8, t_ref=0.5e-6) == 0.0


def test_clock_half_swing_never_starts():
    t, v = _clock(t_on=0.2e-6)
    with pytest.raises(MeasureError, match="never started"):
        clock_start(t, 0.5 * v, 1.8, t_ref=0.5e-6)


def test_clock_that_stops_never_started():
    t, v = _clock(t_on=0.2e-6)
    v = np.where(t > 1.5e-6, 0.0, v)
    with pytest.raises(MeasureError, match="never started"):
        clock_start(t, v, 1.8, t_ref=0.5e-6)


def test_clock_with_a_late_glitch_counts_from_the_glitch():
    t, v = _clock(t_on=0.2e-6)
    v = np.where((t > 1.0e-6) & (t < 1.005e-6), 0.0, v)     # a runt high pulse split in two
    s = clock_start(t, v, 1.8, t_ref=0.5e-6)
    assert 0.5e-6 < s < 0.56e-6


def test_divided_window_too_short_is_void():
    # fs, 1.98 V, 0 C: a 9.65 MHz ring and a working divider, 0.96 us window (4.6 divided periods)
    t, v = _clock(t_on=0.1e-6, f=9.65e6 / 2, vdd=1.98)
    with pytest.raises(ShortWindow):
        divided(t, v, 1.98, 9.65e6, 0.64e-6, 1.6e-6)


def test_divided_missing_clock_is_not_a_short_window():
    t = np.arange(0, 2e-6, 0.1e-9)
    with pytest.raises(MeasureError) as e:
        divided(t, np.zeros_like(t), 1.98, 22e6, 0.64e-6, 1.6e-6)
    assert not isinstance(e.value, ShortWindow)


def test_drift_of_whole_period_tones_is_zero():
    t = np.linspace(3e-6, 5e-6, 40001)
    v = 0.5 + sum(1e-3 * np.sin(2 * np.pi * f * t + f / 1e6) for f in (1e6, 3e6, 5e6, 25e6))
    assert halves_drift(t, v, 3e-6, 5e-6) == pytest.approx(0, abs=1e-6)


def test_drift_of_a_ramp_is_half_its_rise():
    t = np.sort(np.random.default_rng(2).uniform(0, 2e-6, 5000))
    t = np.concatenate([[0.0], t, [2e-6]])
    v = 0.5 + 2e-3 * t / 2e-6
    assert halves_drift(t, v, 0, 2e-6) == pytest.approx(1e-3, rel=1e-3)


def _rail(t_end, fast=10e-9, slow=150e-9, over=0.2, t_rise=0.2e-6):
    """0.8 V rail that rises at t_rise: 0.8 + over e^(-x/slow) - (0.8 + over) e^(-x/fast)."""
    t = np.arange(0, t_end, 0.5e-9)
    x = np.maximum(t - t_rise, 0)
    v = 0.8 + over * np.exp(-x / slow) - (0.8 + over) * np.exp(-x / fast)
    return t, np.where(t < t_rise, 0.0, v)


def test_rail_start_overshoot():
    t, v = _rail(2e-6)
    peak, settle = rail_start(t, v, 0.2e-6, t[-1])
    x = np.log(0.2 / 150 * 10 / 1.0) / (1 / 150 - 1 / 10) * 1e-9   # where the rail peaks
    assert peak == pytest.approx(0.2 * np.exp(-x / 150e-9) - np.exp(-x / 10e-9), abs=0.5e-3)
    assert settle == pytest.approx(150e-9 * np.log(0.2 / 5e-3), abs=2e-9)


def test_rail_start_clean():
    t, v = _rail(2e-6, over=0.0, fast=20e-9)
    peak, settle = rail_start(t, v, 0.2e-6, t[-1])
    assert peak == pytest.approx(0, abs=1e-6)
    assert settle == pytest.approx(20e-9 * np.log(0.8 / 5e-3), abs=2e-9)


def test_rail_start_interval_too_short_fails():
    t, v = _rail(0.8e-6)                    # still 5 mV off 553 ns after the rise
    with pytest.raises(MeasureError, match="too short"):
        rail_start(t, v, 0.2e-6, t[-1])


def test_rail_start_slow_creep_fails():
    t, v = _rail(2e-6, over=0.0, fast=20e-9)
    v = v + 0.02 * t / 1e-6                 # 20 mV/us: within 5 mV over 200 ns, drifting 2 mV
    with pytest.raises(MeasureError, match="too short"):
        rail_start(t, v, 0.2e-6, t[-1])



def test_read_pairs():
    p = read_pairs(os.path.join(CASES, "pairs.txt"))
    assert p == {"cc": 4.3e-12, "cdec": 2.9e-11, "i_ring": 1.25e-04}


def test_read_pairs_garbled_line_raises():
    with pytest.raises(MeasureError, match="unparsed line"):
        read_pairs(os.path.join(CASES, "pairs_garbled.txt"))


def test_read_pairs_missing_file_raises():
    with pytest.raises(MeasureError, match="missing"):
        read_pairs(os.path.join(CASES, "no_such_pairs.txt"))
