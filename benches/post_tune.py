"""Post script of the tune bench: one figure set per control step, from tune.dat.

Prints (locked names): f_lo_mhz, f_hi_mhz, kvco_ratio, idd_400_ua, and per step div_err_pct,
div_duty_pct, ring_duty_pct (the last only where the ring runs inside 200-400 MHz). Also, unlocked:
per step the ring frequency, rail - vctrl and the macro's own supply current (i(vim), macro.inc).
div_err_pct is |f(clk_out) - f(ring)/2| / (f(ring)/2) in %, and 100 where clk_out is not a
full-swing clock in the window (below 10% and above 90% of vdd every period); div_duty_pct is then
printed as 0. A step whose window is too short to judge voids the run (exit 1): fewer than eight
ring periods, or fewer than five periods of half the ring's frequency, where even a working
divider would show too few. So does a ring that cannot be measured at a step.
"""
import os
import sys
import numpy as np
sys.path.insert(0, os.getcwd())
from ilixor_meas import (read_wrdata, frequency, duty, divided, kvco_ratio, steps,  # noqa: E402
                         mean_over, MeasureError, ShortWindow, run_post)

SETTLE = 300e-9      # loop filter and regulator settling after a 50 mV step
MIN_STEP = 100e-9    # intervals of the stepped source shorter than this are its edges (1 ns)
BAND = (200.0, 400.0)


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    d = read_wrdata(os.path.join(run, "tune.dat"),
                    ["v(vc_src)", "v(vctrl_m)", "v(clk_out)", "v(xdut.xm.tap)", "v(xdut.rail)",
                     "i(vim)", "v(vdd_m)", "v(xdut.xm.xcore.gate)", "v(xdut.xm.xcore.xota_d1)",
                     "v(xdut.xm.itail)"])
    t = d["time"]
    st = [s for s in steps(t, d["v(vc_src)"]) if s[1] - s[0] >= MIN_STEP]
    if len(st) != 13:
        raise MeasureError(f"{len(st)} control steps found, the deck has 13")
    vc, fr, idd = [], [], []
    for k, (t0, t1, v) in enumerate(st):
        a = t0 + (0.4 * (t1 - t0) if k == 0 else SETTLE)   # first step holds the start-up
        if a >= t1:
            raise MeasureError(f"vctrl {v:.2f} V: the step is {(t1 - t0) * 1e9:.0f} ns long, "
                               f"no longer than its settling")

        def avg(name):   # over time: the simulator's steps are not evenly spaced
            return mean_over(t, d[name], a, t1)
        rail = avg("v(xdut.rail)")
        vdd = avg("v(vdd_m)")
        where = f"vctrl {v:.2f} V, window {a * 1e6:.3f}-{t1 * 1e6:.3f} us"
        try:
            f_ring = frequency(t, d["v(xdut.xm.tap)"], rail / 2, a, t1) / 1e6
            r_duty = duty(t, d["v(xdut.xm.tap)"], rail / 2, a, t1) * 100
        except MeasureError as e:
            raise MeasureError(f"{where}: ring: {e}")
        i_step = avg("i(vim)") * 1e6   # the macro alone (macro.inc)
        try:
            err, d_div = divided(t, d["v(clk_out)"], vdd, f_ring * 1e6, a, t1)
        except ShortWindow as e:
            raise MeasureError(f"{where}: {e}: too short to judge the divider")
        except MeasureError as e:
            print(f"post_tune: vctrl {v:.2f} V: clk_out is not a full-swing clock ({e})",
                  file=sys.stderr)
            err, d_div = 100.0, 0.0
        print(f"step_vctrl_v = {v:.3f}")
        print(f"f_ring_mhz = {f_ring:.5g}")
        print(f"rail_err_mv = {(rail - avg('v(vctrl_m)')) * 1e3:.4g}")
        print(f"idd_ua = {i_step:.5g}")
        vsg = vdd - avg("v(xdut.xm.xcore.gate)")
        print(f"pass_vsg_v = {vsg:.4g}")
        print(f"pass_vsg_margin_mv = {(0.8 - vsg) * 1e3:.4g}")
        vtail = avg("v(xdut.xm.itail)")
        print(f"pair_vds_mv = {(avg('v(xdut.xm.xcore.xota_d1)') - vtail) * 1e3:.4g}")
        print(f"tail_v_mv = {vtail * 1e3:.4g}")
        print(f"div_err_pct = {err:.4g}")
        print(f"div_duty_pct = {d_div:.4g}")
        if BAND[0] <= f_ring <= BAND[1]:
            print(f"ring_duty_pct = {r_duty:.4g}")
        vc.append(v)
        fr.append(f_ring)
        idd.append(i_step)
    print(f"f_lo_mhz = {fr[0]:.5g}")
    print(f"f_hi_mhz = {fr[-1]:.5g}")
    print(f"kvco_ratio = {kvco_ratio(vc, fr, BAND):.4g}")
    fr, idd = np.array(fr), np.array(idd)
    if fr.min() <= 400.0 <= fr.max():
        print(f"idd_400_ua = {np.interp(400.0, fr, idd):.5g}")   # fr rises (kvco_ratio checks)
    else:   # the figure is then missing, and a row that needs it fails
        print("post_tune: the ring never reaches 400 MHz: no supply current at 400 MHz",
              file=sys.stderr)


if __name__ == "__main__":
    run_post(main, "post_tune")
