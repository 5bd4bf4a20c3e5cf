"""Post script of the regstep bench: the rail's overshoot on a 20 mV control step, up and down.

The rail is averaged over each ring period (rising edges of the tap at half the rail), which
removes the ring's own ripple; overshoot_pct is the largest excursion of that average beyond its
final value (the mean over the last 300 ns before the next step), in % of the step, and 0 when it
does not pass the final value. settle_ns: the last moment the average is more than 10% of the step
from its final value, less the step's edge (the start-up benches' rule). A ring with fewer than 20 periods in a step
voids the run (it cannot resolve the loop's answer).
"""
import os
import sys
import numpy as np
sys.path.insert(0, os.getcwd())
from ilixor_meas import read_wrdata, crossings, steps, settle_time, MeasureError, run_post  # noqa: E402


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    d = read_wrdata(os.path.join(run, "regstep.dat"), ["v(vc_src)", "v(xdut.rail)", "v(xdut.xm.tap)"])
    t, rail = d["time"], d["v(xdut.rail)"]
    st = [s for s in steps(t, d["v(vc_src)"]) if s[1] - s[0] > 0.5e-6]
    if len(st) != 3:
        raise MeasureError(f"{len(st)} control levels found, the deck has 3")
    level = 0.5 * rail[(t >= st[0][1] - 0.3e-6) & (t <= st[0][1])].mean()
    r = crossings(t, d["v(xdut.xm.tap)"], level, "rise")
    for (a0, a1, va), (b0, b1, vb) in zip(st[:-1], st[1:]):
        edges = r[(r >= a1) & (r <= b1)]
        if edges.size < 21:
            raise MeasureError(f"{edges.size - 1} ring periods in the step at {a1 * 1e6:.2f} us: need 20")
        tm = 0.5 * (edges[:-1] + edges[1:])
        avg = np.array([rail[(t >= p) & (t < q)].mean() for p, q in zip(edges[:-1], edges[1:])])
        final = avg[tm >= b1 - 0.3e-6].mean()
        step = vb - va
        over = np.max((avg - final) * np.sign(step)) / abs(step) * 100
        print(f"step_mv = {step * 1e3:.3g}")
        print(f"overshoot_pct = {max(over, 0.0):.3g}")
        print(f"settle_ns = {settle_time(tm, np.abs(avg - final) <= 0.1 * abs(step), a1) * 1e9:.4g}")


if __name__ == "__main__":
    run_post(main, "post_regstep")
