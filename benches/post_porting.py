"""Post script of the porting bench: frequency and rail power of both rings at every rail point.

Prints, for each ring (published, ilixor) and rail (tag 0p5 ... 1p8): RING_runs_TAG (1 when the
ring oscillates, 0 when it stops), RING_f_TAG_mhz (0 for a stopped ring) and RING_p_TAG_uw, the
power drawn from the rail, which is the ring's only supply. A ring has stopped when its output
moves less than 10% of the rail peak-to-peak over the last quarter of the run. Otherwise its
frequency must be measured over at least 8 whole periods in the second half, or the run is void.
"""
import os
import sys
import numpy as np
sys.path.insert(0, os.getcwd())
from ilixor_meas import read_wrdata, crossings, frequency, run_post  # noqa: E402

RAILS = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8)
RINGS = (("published", "v(p5)", "i(vpub)"), ("ilixor", "v(tap)", "i(vilx)"))
STOPPED_SWING = 0.1


def time_mean(t, y, t0, t1):
    """Time average of y over [t0, t1], trapezoids on the simulator's own steps."""
    m = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[m], [t1]))
    yw = np.concatenate(([np.interp(t0, t, y)], y[m], [np.interp(t1, t, y)]))
    return np.sum(0.5 * (yw[1:] + yw[:-1]) * np.diff(tw)) / (t1 - t0)


def point(path, node, source, rail):
    d = read_wrdata(path, [node, source])
    t, v, i = d["time"], d[node], -d[source]
    half = t[-1] / 2
    if np.ptp(v[t >= 0.75 * t[-1]]) < STOPPED_SWING * rail:
        return 0.0, rail * time_mean(t, i, half, t[-1])
    f = frequency(t, v, rail / 2, t_from=half)
    rises = crossings(t[t >= half], v[t >= half], rail / 2, "rise")
    return f, rail * time_mean(t, i, rises[0], rises[-1])


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    for ring, node, source in RINGS:
        for rail in RAILS:
            f, p = point(os.path.join(run, f"{ring}_{rail:.1f}.dat"), node, source, rail)
            tag = f"{rail:.1f}".replace(".", "p")
            print(f"{ring}_runs_{tag} = {int(f > 0)}")
            print(f"{ring}_f_{tag}_mhz = {f / 1e6:.5g}")
            print(f"{ring}_p_{tag}_uw = {p * 1e6:.5g}")


if __name__ == "__main__":
    run_post(main, "post_porting")
