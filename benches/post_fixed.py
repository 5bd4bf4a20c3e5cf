"""Post script of the fixed-control benches (mismatch, fhi, core): the ring frequency in MHz.

Usage: python3 benches/post_fixed.py FIGURE [TAP RAIL]. Reads fixed.dat and prints FIGURE = the
ring frequency over the run's last 0.25 us, at half the mean rail of that window, and rail_mv, that mean
(across the mismatch samples its spread is the regulator's offset). TAP and RAIL name the saved
vectors, by default those of the whole macro (benches/fixed.inc).
"""
import os
import sys
sys.path.insert(0, os.getcwd())
from ilixor_meas import read_wrdata, frequency, MeasureError, run_post  # noqa: E402

SPAN = 0.25e-6


def main():
    if len(sys.argv) not in (2, 4):
        raise MeasureError("usage: post_fixed.py FIGURE [TAP RAIL]")
    tap, rail = [n.lower() for n in sys.argv[2:4]] if len(sys.argv) == 4 else ("v(xdut.xm.tap)", "v(xdut.rail)")
    run = os.environ.get("SIGNOFF_DIR", ".")
    d = read_wrdata(os.path.join(run, "fixed.dat"), [tap, rail])
    t = d["time"]
    window = (t[-1] - SPAN, t[-1])
    if window[0] < 0.5e-6:
        raise MeasureError(f"run of {t[-1] * 1e6:.2f} us: the window would start before the ring settles")
    m = (t >= window[0]) & (t <= window[1])
    vrail = d[rail][m].mean()
    f = frequency(t, d[tap], vrail / 2, *window)
    print(f"{sys.argv[1]} = {f / 1e6:.5g}")
    print(f"rail_mv = {vrail * 1e3:.5g}")


if __name__ == "__main__":
    run_post(main, "post_fixed")
