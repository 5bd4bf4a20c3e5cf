"""The enable bench's post script on generated traces: a slow rail tail is reported, a clock that
has not started voids the run."""
import os
import re
import subprocess
import sys
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.8
VCTRL = 0.5
RISES = (0.2e-6, 1.45e-6, 4.7e-6)
FALLS = (1.4e-6, 2.7e-6)
END = 5.9e-6


def trace(path, tail_mv=0.0, tail_tau=0.4e-6, clock_start=100e-9, period=20e-9, stop_rise=None):
    """enable.dat with en, a divided clock starting clock_start after each rise, and a rail that
    settles in 100 ns plus a tail of tail_mv decaying with tail_tau after each rise."""
    t = np.arange(0, END, 0.5e-9)
    en = np.zeros_like(t)
    clk = np.zeros_like(t)
    rail = np.zeros_like(t)
    for k, r in enumerate(RISES):
        f = FALLS[k] if k < len(FALLS) else END + 1
        on = (t >= r) & (t < f)
        en[on] = VDD
        age = t - r
        run = on & (age >= clock_start)
        if stop_rise == k:
            run &= age < 0.3e-6
        clk[run] = np.where(np.mod(age[run] - clock_start, period) < period / 2, VDD, 0.0)
        rail[on] = VCTRL * (1 - np.exp(-age[on] / 20e-9)) + tail_mv * 1e-3 * np.exp(-age[on] / tail_tau)
    cols = [t, en, clk, np.full_like(t, VDD), np.full_like(t, 1e-7), rail, np.full_like(t, VCTRL)]
    names = "time v(en_m) v(clk_out) v(vdd_m) i(vim) v(xdut.rail) v(vctrl_m)"
    np.savetxt(path / "enable.dat", np.column_stack(cols), header=names, comments="")


def post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join("benches", "post_enable.py")], cwd=ROOT,
                          env=env, capture_output=True, text=True)


def figures(out, name):
    return [float(v) for v in re.findall(rf"^{name} = (\S+)$", out, re.M)]


def test_settled_rail_gives_every_figure(tmp_path):
    trace(tmp_path)
    r = post(tmp_path)
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout, "t_start_ns") == [100, 100, 100]
    assert len(figures(r.stdout, "rail_settle_ns")) == 3
    assert "rail_tail_mv" not in r.stdout


def test_slow_rail_tail_is_reported_and_the_start_stands(tmp_path):
    trace(tmp_path, tail_mv=40, tail_tau=1e-6)
    r = post(tmp_path)
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout, "t_start_ns") == [100, 100, 100]
    tails = figures(r.stdout, "rail_tail_mv")
    assert tails and all(5 < v < 40 for v in tails)
    assert len(figures(r.stdout, "rail_settle_ns")) + len(tails) == 3
    assert "no rail settling time" in r.stdout


def test_clock_that_stops_voids_the_run(tmp_path):
    trace(tmp_path, stop_rise=1)
    r = post(tmp_path)
    assert r.returncode == 1
    assert "never started" in r.stderr
