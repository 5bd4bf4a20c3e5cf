"""Post script of the psrr bench: |rail / vdd| at each supply tone of psrr.sp.

psrr.dat holds v(vdd_m) (the macro's supply pin, after the bench's 1 ohm), the rail and the ring's
tap. The tones are read over the last 1 us of the run (whole periods of every tone). Printed for
each tone in rising order: psrr_f_mhz, psrr_db and psrr_ratio (|rail / vdd|), and floor_db, the
larger rail reading in the two even-MHz bins beside the tone over the vdd tone, which shows how
far the reading stands above the ring's ripple and the tones' products. Then psrr_worst_db, the
largest |rail / vdd| over the tones, and f_ring_mhz.

The run is void when the ring does not run in the window, when the rail has not settled (its mean
with the tones removed differs by more than 1 mV between the two halves of the window), or when a
tone's reading is less than 6 dB above its floor (the tone is too small to read); every tone is
printed before it does.
"""
import os
import sys
import numpy as np
sys.path.insert(0, os.getcwd())
from ilixor_meas import read_wrdata, tone_phasors, frequency, MeasureError, run_post  # noqa: E402

TONES = np.array([1, 3, 5, 7, 11, 15, 21, 31, 41, 51, 71, 99]) * 1e6
SPAN = 1e-6
SETTLED_V = 1e-3
FLOOR_DB = 6.0


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    d = read_wrdata(os.path.join(run, "psrr.dat"), ["v(vdd_m)", "v(xdut.rail)", "v(xdut.xm.tap)"])
    t = d["time"]
    window = (t[-1] - SPAN, t[-1])
    if window[0] < 0.5e-6:
        raise MeasureError(f"run of {t[-1] * 1e6:.2f} us: the window would start before the rail settles")
    m = (t >= window[0]) & (t <= window[1])
    rail_mean = d["v(xdut.rail)"][m].mean()
    f_ring = frequency(t, d["v(xdut.xm.tap)"], rail_mean / 2, *window, min_periods=20)
    print(f"f_ring_mhz = {f_ring / 1e6:.5g}")
    print(f"rail_v = {rail_mean:.5g}")

    vdd = tone_phasors(t, d["v(vdd_m)"], TONES, *window)
    rail = tone_phasors(t, d["v(xdut.rail)"], TONES, *window)

    # settling: the rail with its tones removed, mean of each half of the window
    tw = t[m]
    rest = d["v(xdut.rail)"][m] - np.real(np.exp(2j * np.pi * np.outer(tw, TONES)) @ rail)
    half = tw < window[0] + SPAN / 2
    drift = rest[~half].mean() - rest[half].mean()
    print(f"rail_drift_mv = {drift * 1e3:.3g}")
    if abs(drift) > SETTLED_V:
        raise MeasureError(f"the rail moves by {drift * 1e3:.2f} mV across the window: not settled")

    # floor: the even-MHz bins on either side of each tone
    beside = np.concatenate([TONES - 1e6, TONES + 1e6])
    beside = beside[beside > 0]
    floor = dict(zip(beside, np.abs(tone_phasors(t, d["v(xdut.rail)"], beside, *window))))

    ratio = np.abs(rail / vdd)
    unread = []
    for k, f in enumerate(TONES):
        fl = max(floor.get(f - 1e6, 0.0), floor[f + 1e6]) / abs(vdd[k])
        print(f"psrr_f_mhz = {f / 1e6:.4g}")
        print(f"psrr_db = {20 * np.log10(ratio[k]):.4g}")
        print(f"psrr_ratio = {ratio[k]:.4g}")
        print(f"floor_db = {20 * np.log10(fl):.4g}")
        if 20 * np.log10(ratio[k] / fl) < FLOOR_DB:
            unread.append(f / 1e6)
    k = int(np.argmax(ratio))
    print(f"psrr_worst_db = {20 * np.log10(ratio[k]):.4g}")
    print(f"psrr_worst_f_mhz = {TONES[k] / 1e6:.4g}")

    # every tone is printed first, so that one tone under its floor still leaves the others read
    if unread:
        tones = ", ".join(f"{f:g}" for f in unread)
        raise MeasureError(f"the tones at {tones} MHz stand less than {FLOOR_DB:g} dB above their "
                           "floor: their rejection is at or below it, and the run is void")

if __name__ == "__main__":
    run_post(main, "post_psrr")
