"""Tests of the benches' post scripts on generated traces (tests/cases/), run as signoff does."""
import os
import re
import shutil
import subprocess
import sys
import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def post(script, trace, case, folder):
    shutil.copy(os.path.join(CASES, case), os.path.join(folder, trace))
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join("benches", script)], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figure(out, name):
    m = re.search(rf"^{name} = (\S+)$", out, re.M)
    assert m, f"{name} not printed"
    return float(m.group(1))


def exact_pm_two_pole(a0=1000.0, f1=10e3, f2=20e6):
    f = np.logspace(5, 9, 400001)
    loop = a0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))
    fc = f[np.argmin(np.abs(np.abs(loop) - 1))]
    return 180 - np.degrees(np.arctan(fc / f1) + np.arctan(fc / f2))


def test_regpm_reads_a_settled_rail(tmp_path):
    r = post("post_regpm.py", "regpm.dat", "regpm_settled.dat", tmp_path)
    assert r.returncode == 0, r.stderr
    assert abs(figure(r.stdout, "rail_drift_mv")) < 0.1
    assert figure(r.stdout, "f_ring_mhz") == pytest.approx(20, rel=1e-3)
    assert figure(r.stdout, "pm_deg") == pytest.approx(exact_pm_two_pole(), abs=1.0)


def test_regpm_reads_the_last_two_microseconds(tmp_path):
    r = post("post_regpm.py", "regpm.dat", "regpm_short.dat", tmp_path)
    assert r.returncode == 0, r.stderr
    assert abs(figure(r.stdout, "rail_drift_mv")) < 1
    assert figure(r.stdout, "pm_deg") == pytest.approx(exact_pm_two_pole(), abs=1.0)


def test_regpm_voids_a_drifting_rail(tmp_path):
    r = post("post_regpm.py", "regpm.dat", "regpm_drifting.dat", tmp_path)
    assert r.returncode == 1
    assert "has not settled" in r.stderr
    assert figure(r.stdout, "rail_drift_mv") == pytest.approx(-2.0, abs=0.1)
    assert "pm_deg" not in r.stdout
