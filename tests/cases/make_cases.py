"""Writes the measurement's test traces into this folder (run: python3 tests/cases/make_cases.py).

The files it writes (square.dat, square_swapped.dat, truncated.dat, garbled.dat) are generated:
committed with this generator, not edited by hand. Format: ngspice wrdata with wr_singlescale and
wr_vecnames (a header of names, then one row per time point).
"""
import os
import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
F = 100e6          # 100 MHz
DUTY = 0.30        # high 30% of each period
EDGE = 200e-12     # edge of the ideal trapezoid (linear, so interpolation is exact)
VDD = 1.8
PERIODS = 12
DT = 50e-12


def square(periods, invert=False):
    t = np.arange(0, periods / F, DT)
    phase = (t * F) % 1.0
    tp = phase / F
    th = DUTY / F
    v = np.where(tp < EDGE, tp / EDGE,
                 np.where(tp < th, 1.0,
                          np.where(tp < th + EDGE, 1.0 - (tp - th) / EDGE, 0.0)))
    v = VDD * (1.0 - v if invert else v)
    return t, v


def write(name, t, v, garble_at=None):
    with open(os.path.join(HERE, name), "w") as fh:
        fh.write("time v(out)\n")
        for i, (a, b) in enumerate(zip(t, v)):
            if garble_at is not None and i == garble_at:
                fh.write(f"{a:.9e} 1.2.3e-x\n")
            else:
                fh.write(f"{a:.9e} {b:.6e}\n")


if __name__ == "__main__":
    write("square.dat", *square(PERIODS))
    write("square_swapped.dat", *square(PERIODS, invert=True))
    write("truncated.dat", *square(5))
    t, v = square(PERIODS)
    write("garbled.dat", t, v, garble_at=len(t) // 2)
