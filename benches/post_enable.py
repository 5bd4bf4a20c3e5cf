"""Post script of the enable bench: t_start_ns after each en rise, and the power-down current.

Each en-high interval runs from an en rise to the next fall (or the end); t_start is measured by
ilixor_meas.clock_start on clk_out inside that interval, so the clock must be full swing and steady
until en falls, or the run gives no figure. For each start it also prints, from
ilixor_meas.rail_start, rail_peak_mv, the rail's highest value after the en rise less its final
value (its mean over the last 200 ns before en falls, or before the end), and rail_settle_ns, the
last moment the rail is more than 5 mV from that value, less the en rise. A rail still moving in
those 200 ns has no settling time: the script then prints rail_tail_mv, the rail's largest distance
from vctrl in the last 200 ns, and rail_drift_mv, the change of its mean between the halves of that
stretch, with a note, and the start-up figure stands. Also prints pd_ua, the supply current over
the last 1 us of the longest en-low interval (not a locked row), and clk_out's highest level while
en is low.
"""
import os
import sys
import numpy as np
sys.path.insert(0, os.getcwd())
from ilixor_meas import (read_wrdata, crossings, clock_start, rail_start,  # noqa: E402
                         halves_drift, mean_over, MeasureError, run_post)

HOLD = 200e-9


def rail_tail(t, rail, vctrl, t_end):
    """Largest |rail - vctrl| and the drift of the rail's mean over the last HOLD before t_end."""
    m = (t >= t_end - HOLD) & (t <= t_end)
    return np.abs(rail[m] - vctrl[m]).max(), halves_drift(t, rail, t_end - HOLD, t_end)


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    d = read_wrdata(os.path.join(run, "enable.dat"),
                    ["v(en_m)", "v(clk_out)", "v(vdd_m)", "i(vim)", "v(xdut.rail)", "v(vctrl_m)"])
    t, en, clk, rail = d["time"], d["v(en_m)"], d["v(clk_out)"], d["v(xdut.rail)"]
    vdd = d["v(vdd_m)"].mean()
    rises = crossings(t, en, vdd / 2, "rise")
    falls = crossings(t, en, vdd / 2, "fall")
    if rises.size != 3 or falls.size != 2:
        raise MeasureError(f"en has {rises.size} rises and {falls.size} falls; the deck has 3 and 2")

    # START-UP AFTER EACH RISE
    for k, r in enumerate(rises):
        end = falls[falls > r][0] if np.any(falls > r) else t[-1]
        m = (t >= r) & (t <= end)
        print(f"t_start_ns = {clock_start(t[m], clk[m], vdd, r) * 1e9:.4g}")
        try:
            peak, settle = rail_start(t, rail, r, end, hold=HOLD)
        except MeasureError as e:
            tail, drift = rail_tail(t, rail, d["v(vctrl_m)"], end)
            print(f"note: en rise {k + 1} at {r * 1e9:.0f} ns: {e}; no rail settling time")
            print(f"rail_tail_mv = {tail * 1e3:.4g}")
            print(f"rail_drift_mv = {drift * 1e3:.4g}")
            continue
        print(f"rail_peak_mv = {peak * 1e3:.4g}")
        print(f"rail_settle_ns = {settle * 1e9:.4g}")

    # POWER-DOWN
    lows = [(f, rises[rises > f][0]) for f in falls]
    f, r = max(lows, key=lambda x: x[1] - x[0])
    # ends 2 ns before en crosses half supply, so that the en edge's charge stays out
    pd = mean_over(t, d["i(vim)"], r - 1e-6, r - 2e-9)   # the macro alone (macro.inc)
    print(f"pd_ua = {pd * 1e6:.4g}")
    m = (t >= f + 20e-9) & (t <= r)
    print(f"clk_low_max_v = {clk[m].max():.4g}")


if __name__ == "__main__":
    run_post(main, "post_enable")
