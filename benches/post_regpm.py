"""Post script of the regpm bench: pm_deg from the transient loop gain, pm_ac_deg from the .ac.

regpm.dat holds v(rail_b), v(fb_b) and the ring's tap over the run. The window is the run's last
2 us (the deck sets the settling before it by control), and each of its halves holds whole periods
of every tone. rail_drift_mv, the rail's mean over the second half less that over the first, is
printed on every run, and more than 1 mV either way voids the run: the loop has not settled. The
ring must run in the window (its frequency is printed). The tones of regpm.sp are read over the
window, T(f) = -V(rail) / V(fb), and margins() gives the crossover, the phase margin (pm_deg, the
locked figure) and the gain margin (gm_db, printed where the phase reaches -180 within the tones).
Also printed: t_1m_db, the loop gain at the lowest tone, and for each tone in rising order
lg_f_mhz, lg_db and lg_deg (phase unwrapped from the lowest tone, as margins() reads it), unlocked,
for the datasheet's loop-gain plot.
regac.dat holds |T| and its phase from the .ac at the DC point: pm_ac_deg, t0_ac_db (unlocked).
"""
import os
import sys
import numpy as np
sys.path.insert(0, os.getcwd())
from ilixor_meas import (read_wrdata, tone_phasors, margins, frequency, halves_drift,  # noqa: E402
                         MeasureError, run_post)

TONES = np.array([1, 2, 3, 4, 5, 6, 8, 10, 12, 15, 20, 25, 30, 40, 50, 60]) * 1e6
SPAN = 2e-6
DRIFT_MAX = 1e-3


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    d = read_wrdata(os.path.join(run, "regpm.dat"), ["v(rail_b)", "v(fb_b)", "v(xdut.tap)"])
    t = d["time"]
    window = (t[-1] - SPAN, t[-1])
    drift = halves_drift(t, d["v(rail_b)"], *window)
    print(f"rail_drift_mv = {drift * 1e3:.4g}")
    if abs(drift) > DRIFT_MAX:
        raise MeasureError(f"the rail's mean moves {drift * 1e3:.3g} mV between the halves of "
                           f"{window[0] * 1e6:g}-{window[1] * 1e6:g} us, over "
                           f"{DRIFT_MAX * 1e3:g} mV: the loop has not settled")

    m = (t >= window[0]) & (t <= window[1])
    vrail = d["v(rail_b)"][m].mean()
    # the loop must be measured with the ring running: frequency() fails on a stalled ring;
    # three periods in the 2 us window (the slowest ring, 5.7 MHz at 0.5 V, ss_cold, gives 11)
    f_ring = frequency(t, d["v(xdut.tap)"], vrail / 2, *window, min_periods=3)
    print(f"f_ring_mhz = {f_ring / 1e6:.5g}")
    rail = tone_phasors(t, d["v(rail_b)"], TONES, *window)
    fb = tone_phasors(t, d["v(fb_b)"], TONES, *window)
    loop = -rail / fb
    fc, pm, gm = margins(TONES, loop)
    print(f"t_1m_db = {20 * np.log10(abs(loop[0])):.4g}")
    print(f"fc_mhz = {fc / 1e6:.4g}")
    print(f"pm_deg = {pm:.4g}")
    if gm is not None:
        print(f"gm_db = {gm:.4g}")
    else:
        print("post_regpm: the phase stays above -180 deg up to 60 MHz: no gain margin read",
              file=sys.stderr)

    # per-tone loop gain
    phase = np.degrees(np.unwrap(np.angle(loop)))
    for f, gain, deg in zip(TONES, loop, phase):
        print(f"lg_f_mhz = {f / 1e6:.4g}")
        print(f"lg_db = {20 * np.log10(abs(gain)):.4g}")
        print(f"lg_deg = {deg:.4g}")

    # .ac at the DC point, printed apart; its failure voids nothing above
    try:
        a = read_wrdata(os.path.join(run, "regac.dat"), ["tmag", "tph"])
        f = a["time"]               # the scale column (frequency)
        T = a["tmag"] * np.exp(1j * np.radians(a["tph"]))
        _, pm_ac, _ = margins(f, T)
        print(f"t0_ac_db = {20 * np.log10(a['tmag'][0]):.4g}")
        print(f"pm_ac_deg = {pm_ac:.4g}")
    except MeasureError as e:
        print(f"post_regpm: no pm_ac_deg ({e})", file=sys.stderr)


if __name__ == "__main__":
    run_post(main, "post_regpm")
