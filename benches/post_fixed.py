"""Post script of the fixed-control benches (mismatch, fhi, core): the ring frequency in MHz.

Usage: python3 benches/post_fixed.py FIGURE [TAP RAIL]. Reads fixed.dat and prints FIGURE = the
ring frequency over 0.9-1.2 us, at half the mean rail of that window. TAP and RAIL name the
saved vectors, by default those of the whole macro (benches/fixed.inc).
"""
import os
import sys
sys.path.insert(0, os.getcwd())
from ilixor_meas import read_wrdata, frequency, MeasureError, run_post  # noqa: E402

WINDOW = (0.9e-6, 1.2e-6)


def main():
    if len(sys.argv) not in (2, 4):
        raise MeasureError("usage: post_fixed.py FIGURE [TAP RAIL]")
    tap, rail = [n.lower() for n in sys.argv[2:4]] if len(sys.argv) == 4 else ("v(xdut.xm.tap)", "v(xdut.rail)")
    run = os.environ.get("SIGNOFF_DIR", ".")
    d = read_wrdata(os.path.join(run, "fixed.dat"), [tap, rail])
    t = d["time"]
    m = (t >= WINDOW[0]) & (t <= WINDOW[1])
    vrail = d[rail][m].mean()
    f = frequency(t, d[tap], vrail / 2, *WINDOW)
    print(f"{sys.argv[1]} = {f / 1e6:.5g}")


if __name__ == "__main__":
    run_post(main, "post_fixed")
