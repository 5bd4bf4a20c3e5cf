"""Post script of the powerup bench: t_start_ns and t_ref_ns from powerup.dat.

The reference moment is the end of the supply ramp, read from v(vdd_src). t_ref_ns: the last
moment the voltage across the reference's resistor (so its current) is outside 10% of its value
at the end of the run, less the ramp end, and 0 if earlier. Also prints t_rail_ns, the
rail's settling within 5% of vctrl, and from ilixor_meas.rail_start, with the rail's final value
read over the last 200 ns of the run: rail_peak_mv, its highest value after the ramp end less
that final value, and rail_settle_ns, the last moment it is more than 5 mV from it, less the ramp
end. A rail still moving in those 200 ns fails the run: it is too short for a figure.
"""
import os
import sys
import numpy as np
sys.path.insert(0, os.getcwd())
from ilixor_meas import read_wrdata, clock_start, settle_time, rail_start, run_post  # noqa: E402


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    names = ["v(vdd_src)", "v(clk_out)", "v(vdd_m)", "v(xdut.rail)", "v(xdut.xm.xref.rs)",
             "v(vctrl_m)"]
    d = read_wrdata(os.path.join(run, "powerup.dat"), names)
    t = d["time"]
    vs = d["v(vdd_src)"]
    t_end = t[np.nonzero(vs < 0.999 * vs[-1])[0][-1] + 1]      # ramp end
    vdd = vs[-1]
    print(f"t_start_ns = {clock_start(t, d['v(clk_out)'], vdd, t_end) * 1e9:.4g}")
    vr = d["v(xdut.xm.xref.rs)"]
    ok = np.abs(vr / vr[-1] - 1) <= 0.10
    print(f"t_ref_ns = {settle_time(t, ok, t_end) * 1e9:.4g}")
    rail = d["v(xdut.rail)"]
    vctrl = d["v(vctrl_m)"][-1]
    ok = np.abs(rail - vctrl) <= 0.05 * vctrl
    print(f"t_rail_ns = {settle_time(t, ok, t_end) * 1e9:.4g}")
    peak, settle = rail_start(t, rail, t_end, t[-1])
    print(f"rail_peak_mv = {peak * 1e3:.4g}")
    print(f"rail_settle_ns = {settle * 1e9:.4g}")


if __name__ == "__main__":
    run_post(main, "post_powerup")
