"""Post script of the push bench: push_pct for each supply step in push.dat.

push_pct = the largest |f_k - f_0| / f_0 in %, where f_k is the ring frequency of each single
period from the step's edge to the next step (or the end), and f_0 the mean over the 0.5 us before
the edge. The transient is included: a disturbance read only after settling would hide it.
"""
import os
import sys
import numpy as np
sys.path.insert(0, os.getcwd())
from ilixor_meas import (read_wrdata, crossings, steps, mean_over, MeasureError,  # noqa: E402
                         run_post)


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    d = read_wrdata(os.path.join(run, "push.dat"), ["v(vdd_src)", "v(xdut.xm.tap)", "v(xdut.rail)"])
    t = d["time"]
    st = [s for s in steps(t, d["v(vdd_src)"], tol=1e-4) if s[1] - s[0] > 0.5e-6]
    if len(st) < 2:
        raise MeasureError("no supply step found in the run")
    rail = mean_over(t, d["v(xdut.rail)"], st[0][1] - 0.5e-6, st[0][1])
    r = crossings(t, d["v(xdut.xm.tap)"], rail / 2, "rise")
    for (a0, a1, va), (b0, b1, vb) in zip(st[:-1], st[1:]):
        before = r[(r >= a1 - 0.5e-6) & (r <= a1)]
        after = r[(r >= a1) & (r <= b1)]
        if before.size < 9 or after.size < 9:
            raise MeasureError(f"too few ring periods around the step at {a1 * 1e6:.2f} us")
        f0 = (before.size - 1) / (before[-1] - before[0])
        fk = 1.0 / np.diff(after)
        push = np.max(np.abs(fk / f0 - 1)) * 100
        print(f"push_step_mv = {(vb - va) * 1e3:.4g}")
        print(f"push_pct = {push:.4g}")


if __name__ == "__main__":
    run_post(main, "post_push")
