"""Post script of the fixed-control benches (mismatch, fhi): the ring frequency in MHz.

Usage: python3 benches/post_fixed.py FIGURE. Reads fixed.dat (benches/fixed.inc) and prints
FIGURE = the ring frequency over 0.9-1.2 us, at half the mean rail of that window.
"""
import os
import sys
sys.path.insert(0, os.getcwd())
from ilixor_meas import read_wrdata, frequency, MeasureError, run_post  # noqa: E402

WINDOW = (0.9e-6, 1.2e-6)


def main():
    if len(sys.argv) != 2:
        raise MeasureError("usage: post_fixed.py FIGURE")
    run = os.environ.get("SIGNOFF_DIR", ".")
    d = read_wrdata(os.path.join(run, "fixed.dat"), ["v(xdut.xm.tap)", "v(xdut.rail)"])
    t = d["time"]
    m = (t >= WINDOW[0]) & (t <= WINDOW[1])
    vrail = d["v(xdut.rail)"][m].mean()
    f = frequency(t, d["v(xdut.xm.tap)"], vrail / 2, *WINDOW)
    print(f"{sys.argv[1]} = {f / 1e6:.5g}")


if __name__ == "__main__":
    run_post(main, "post_fixed")
