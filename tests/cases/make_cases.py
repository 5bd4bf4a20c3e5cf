"""Writes the measurement's test traces into this folder (run: python3 tests/cases/make_cases.py).

The files it writes (square.dat, square_swapped.dat, truncated.dat, garbled.dat, regpm_settled.dat,
regpm_drifting.dat, regpm_short.dat, pairs.txt, pairs_garbled.txt) are generated: committed with this generator, not edited by hand. Format:
ngspice wrdata with wr_singlescale and wr_vecnames (a header of names, then one row per time
point), or `name value` lines for the pairs files.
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


REGPM_TONES = np.array([1, 2, 3, 4, 5, 6, 8, 10, 12, 15, 20, 25, 30, 40, 50, 60]) * 1e6
REGPM_DT = 1e-9
RAIL = 0.5
RING = 20e6


def two_pole(f, a0=1000.0, f1=10e3, f2=20e6):
    s = 1j * f
    return a0 / ((1 + s / f1) * (1 + s / f2))


def regpm(drift, end=5e-6):
    """benches/regpm.sp's trace from 2.9 us to its end: the deck's tones through two_pole(), so
    rail = -T / (1 + T) x injection and fb = injection / (1 + T), on a 0.5 V rail with a 1 mV,
    100 MHz ripple and a 20 MHz ring on the tap. The drifting rail adds 0.1 V decaying over 1 us:
    its mean falls by about 2 mV between the halves of the 3-5 us window. A shorter run (end) has
    a loop that settles as much sooner, and is read over its own last 2 us."""
    shift = end - 5e-6
    t = np.arange(2.9e-6 + shift, end + REGPM_DT / 2, REGPM_DT)
    loop = two_pole(REGPM_TONES)
    rail = np.zeros_like(t)
    fb = np.zeros_like(t)
    for k, (f, T) in enumerate(zip(REGPM_TONES, loop)):
        phase = np.radians(-180 * k * (k + 1) / 16)        # the deck's Schroeder phases
        to_rail, to_fb = -T / (1 + T), 1 / (1 + T)
        rail += 1e-3 * abs(to_rail) * np.sin(2 * np.pi * f * t + phase + np.angle(to_rail))
        fb += 1e-3 * abs(to_fb) * np.sin(2 * np.pi * f * t + phase + np.angle(to_fb))
    level = RAIL + 0.26 * np.exp(-(t - shift) / 0.3e-6) + 1e-3 * np.sin(2 * np.pi * 5 * RING * t)
    if drift:
        level += 0.1 * np.exp(-(t - shift) / 1e-6)
    rail += level
    fb += level

    # ring tap: a trapezoid from 0 to the rail, 1 ns edges
    phase = (t * RING) % 1.0
    edge = 1e-9 * RING
    tap = RAIL * np.clip(np.minimum(phase / edge, (0.5 - phase) / edge + 1), 0, 1)
    return t, [("v(rail_b)", rail), ("v(fb_b)", fb), ("v(xdut.tap)", tap)]


def write_pairs(name, lines):
    with open(os.path.join(HERE, name), "w") as fh:
        fh.write("".join(line + "\n" for line in lines))


def write_columns(name, t, columns):
    with open(os.path.join(HERE, name), "w") as fh:
        fh.write(" ".join(["time"] + [c for c, _ in columns]) + "\n")
        for i, a in enumerate(t):
            fh.write(f"{a:.9e} " + " ".join(f"{v[i]:.7e}" for _, v in columns) + "\n")


if __name__ == "__main__":
    write("square.dat", *square(PERIODS))
    write("square_swapped.dat", *square(PERIODS, invert=True))
    write("truncated.dat", *square(5))
    t, v = square(PERIODS)
    write("garbled.dat", t, v, garble_at=len(t) // 2)
    write_columns("regpm_settled.dat", *regpm(drift=False))
    write_columns("regpm_drifting.dat", *regpm(drift=True))
    write_columns("regpm_short.dat", *regpm(drift=False, end=3.5e-6))
    write_pairs("pairs.txt", ["cc 4.3e-12", "cdec 2.9e-11", "i_ring 1.25e-04"])
    write_pairs("pairs_garbled.txt", ["cc 4.3e-12", "cdec = 2.9e-11"])
